* ==============================================================================
* applmv_front.spice   analog part of applmv, sequencer pins exposed
* ==============================================================================
* The receive benches drive bias_en, det_en and clk_det directly to avoid
* simulating the wake-up. The tank taps t1 and t2, the pair gate taps p1 and
* p2 and the common-source tap cs are left open in use. The benches kick or
* hold the stage there, and the receive bench reads the path of the LO's
* second harmonic from cs to the pin.

.subckt applmv_front vdd vss rf_in if_p if_n vtune ibias bias_en det_en pre clk_det
+ osc_ok t1 t2 p1 p2 cs

* input
* 3 pF DC block, 22 ohm at 2.4 GHz, part of the match. 13.5 nH puts the
* input resonance of the receive state at the band centre at tt, and keeps
* both frozen states near -11 dB at every corner.
Xlg     rf_in   gin     inductor  l=13.5n q=12.5
XCblk   gin     g       cap_cmim  w=45u   l=45u
Xls     s       vss     inductor  l=1n    q=12.5

* second-harmonic cure
* The pair's sources follow the higher gate, so cs carries a ripple at twice
* the LO, which reaches the pin through the Cgd of Mcs. The tail filter
* between md and cs is open near 4.80 GHz and passes the RF current, and the
* trap shorts md near 4.95 GHz. cs itself stays free at twice the LO: a trap
* there took 4 dB of conversion gain. The trap's 0.1 pF keeps its load at
* the RF small.
Xltail  md      cs      inductor  l=2n    q=12.5
XCtail  md      cs      cap_cmim  w=19.1u l=19.1u                    $ 0.55 pF
Xltrap  md      ntrap   inductor  l=10n   q=12.5
XCtrap  ntrap   vss     cap_cmim  w=8.25u l=8.25u                    $ 0.10 pF

* tank, L/2 = 2 nH per side from the centre tap
Xlt1    vdd     t1      inductor  l=2n    q=12.5
Xlt2    vdd     t2      inductor  l=2n    q=12.5

* LNA-mixer-VCO stage
Xcore   d1 d2 t1 t2 p1 p2 vtune vgp pre_b g s cs md vdd vss lmv_core
XMp1    pre_b   pre     vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMp2    pre_b   pre     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* IF path
Xfilter d1 d2 f1 f2 vss if_filter
Xbuffer f1 f2 if_p if_n nb_buf bias_en vdd vss if_buffer

* bias
Xbias   ibias bias_en bias_en_b g vgp nb_buf nb_det vdd vss bias
XMi1    bias_en_b bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi2    bias_en_b bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* oscillation detector
* The rectifier runs from bias_en, so vrect and vref settle during BIAS and
* the comparator's first decisions after det_en see a steady threshold.
Xrect   t1 t2 vgp nb_det bias_en vrect vref vdd vss rectifier
Xcomp   vrect vref clk_det det_en osc_ok vdd vss comparator

* estimated wire loads
XW1     gin     vss     cparasitic  c=20f
XW2     rf_in   vss     cparasitic  c=30f
XW3     md      vss     cparasitic  c=10f
XW4     cs      vss     cparasitic  c=10f
XW5     ntrap   vss     cparasitic  c=5f

.ends applmv_front
