* ==============================================================================
* lmv_core.spice   LNA-mixer-VCO core: pair, transconductor, tank devices
* ==============================================================================
* Each pair gate takes the opposite tank node through Cg and sits at vgp
* through Rg. The tank nodes are at vdd at DC and at the IF, so the pair has
* no loop gain there and cannot latch while the tail current ramps up.

.subckt lmv_core d1 d2 t1 t2 p1 p2 vtune vgp pre_b g s cs md vdd vss

* cross-coupled pair
* 48 x 2 um: full switching on a 0.25 V swing, and low VGS for drain headroom.
* Each finger is a device of its own (m), as the layout extracts, because the
* kit's models divide the gate fringe capacitance by ng.
XM1 d1 p1 cs vss sg13_lv_nmos w=2u l=0.13u m=48
XM2 d2 p2 cs vss sg13_lv_nmos w=2u l=0.13u m=48

* gate coupling
* 5 pF: 16 kohm at 2 MHz, so |Z|^2 / Rg stays under 1 kohm of gate noise
XCg1 p1 t2 cap_cmim w=58u l=58u
XCg2 p2 t1 cap_cmim w=58u l=58u
* 300 kohm: corner near 100 kHz with Cg
XRg1 p1 vgp vss rppd w=0.5u l=580u b=0
XRg2 p2 vgp vss rppd w=0.5u l=580u b=0
* precharge across Rg in the bias step, PMOS because vgp is near vdd
XSp1 p1 pre_b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSp2 p2 pre_b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* transconductor
* 72 x 2 um: gm/ID near 13 at 1.3 mA, Cgs near 0.2 pF
XMcs md g s vss sg13_lv_nmos w=2u l=0.13u m=72
* 9 x 9 um, 0.12 pF: with Cgs, sets Q_in and the real part of the match
XCex g s cap_cmim w=9u l=9u

* IF loads
* 487 ohm: IF gain against 0.33 V drop at 0.65 mA
XRL1 t1 d1 vss rppd w=2u l=3.5u b=0
XRL2 t2 d2 vss rppd w=2u l=3.5u b=0
* 1.9 pF: 35 ohm at the LO shorts RL, 42 kohm at the IF is open
XCc1 t1 d1 cap_cmim w=36u l=36u
XCc2 t2 d2 cap_cmim w=36u l=36u

* varactors
* accumulation mode, gate on the tank, well at vtune, 120 x 2 um
XV1 vtune t1 vtune vtune sg13_lv_pmos w=2u l=0.5u m=120
XV2 vtune t2 vtune vtune sg13_lv_pmos w=2u l=0.5u m=120
* 0.88 pF fixed: centres the band on L/2 = 1.94 nH, which keeps R_tank and the swing low
XCt1 t1 vss cap_cmim w=24u l=24u
XCt2 t2 vss cap_cmim w=24u l=24u

.ends lmv_core
