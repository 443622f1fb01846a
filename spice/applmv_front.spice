* ==============================================================================
* applmv_front.spice   analog part of applmv, sequencer pins exposed
* ==============================================================================
* The receive benches drive bias_en, det_en and clk_det directly to avoid
* simulating the wake-up. The tank taps t1 and t2 and the pair gate taps p1
* and p2 are left open in use. The benches kick or hold the stage there.

.subckt applmv_front vdd vss rf_in if_p if_n vtune ibias bias_en det_en pre clk_det
+ osc_ok t1 t2 p1 p2

* input
* 3 pF DC block, 22 ohm at 2.4 GHz, part of the match. Lg sits at the input
* resonance of the receive state, where the conversion gain peaks.
Xlg     rf_in   gin     inductor  l=12n   q=12.5
XCblk   gin     g       cap_cmim  w=45u   l=45u
Xls     s       vss     inductor  l=1n    q=12.5

* tank, L/2 = 2 nH per side from the centre tap
Xlt1    vdd     t1      inductor  l=2n    q=12.5
Xlt2    vdd     t2      inductor  l=2n    q=12.5

* LNA-mixer-VCO stage
Xcore   d1 d2 t1 t2 p1 p2 vtune vgp pre_b g s vdd vss lmv_core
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

.ends applmv_front
