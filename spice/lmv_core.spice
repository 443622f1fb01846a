* ==============================================================================
* lmv_core.spice   LNA-mixer-VCO core: pair, transconductor, tank devices
* ==============================================================================
* The pair gates are driven from the opposite tank node, not the opposite
* drain. The tank nodes sit at vdd at DC and at the IF, so the pair has no
* loop gain there and cannot latch while the tail current ramps up.

.subckt lmv_core d1 d2 t1 t2 vtune g s vss

* cross-coupled pair
* 48 x 2 um: full switching on a 0.25 V swing, and low VGS for drain headroom
XM1 d1 t2 cs vss sg13_lv_nmos w=96u l=0.13u ng=48
XM2 d2 t1 cs vss sg13_lv_nmos w=96u l=0.13u ng=48

* transconductor
* 72 x 2 um: gm/ID near 13 at 1.3 mA, Cgs near 0.2 pF
XMcs cs g s vss sg13_lv_nmos w=144u l=0.13u ng=72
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
* accumulation mode, gate on the tank, well at vtune, 120 x 2 um: the LO
* spans 2.24 to 2.72 GHz at tt over 0.1 V to vdd - 0.1 V, gentler than inversion
XV1 vtune t1 vtune vtune sg13_lv_pmos w=240u l=0.5u ng=120
XV2 vtune t2 vtune vtune sg13_lv_pmos w=240u l=0.5u ng=120
* 0.95 pF fixed: places the band on L/2 = 2 nH, which keeps R_tank and the swing low
XCt1 t1 vss cap_cmim w=25u l=25u
XCt2 t2 vss cap_cmim w=25u l=25u

* estimated wire loads
XW1 t1 vss cparasitic c=20f
XW2 t2 vss cparasitic c=20f
XW3 d1 vss cparasitic c=10f
XW4 d2 vss cparasitic c=10f
XW5 cs vss cparasitic c=15f
XW6 g vss cparasitic c=10f

.ends lmv_core
