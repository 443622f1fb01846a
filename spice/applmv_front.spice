* ==============================================================================
* applmv_front.spice   analog part of applmv, sequencer pins exposed
* ==============================================================================
* The receive benches drive bias_en, det_en and clk_det directly to avoid
* simulating the wake-up. The tank taps t1 and t2, the pair gate taps p1 and
* p2 and the common-source tap cs are left open in use. The benches kick or
* hold the stage there, and the receive bench reads the pair's terminal
* voltages at cs.

.subckt applmv_front vdd vss rf_in if_p if_n vtune ibias bias_en det_en pre clk_det
+ osc_ok t1 t2 p1 p2 cs

* input
* 3 pF DC block, 22 ohm at 2.4 GHz, part of the match. The running receiver's
* input resonates below the frozen states', so 9.3 nH trades the frozen-state
* S11 at the fast crossings against the gain with the LO at the band's top
* edge at ss_hot.
Xlg     rf_in   gin     vss  inductor  l=9.3n  q=12.5 turns=5 width=10u diameter=302u
XCblk   gin     g       cap_cmim  w=45u   l=45u
Xls     s       vss     vss  inductor  l=1n    q=12.5 turns=2 width=29u diameter=247u

* second-harmonic cure
* The pair's sources follow the higher gate, so cs carries a ripple at twice
* the LO, which reaches the pin through the Cgd of Mcs. The tail filter
* between md and cs is open near 4.94 GHz (with its coil's 11 fF across) and
* passes the RF current, and the trap shorts md near 4.80 GHz (with its
* coil's own capacitance and the 5 fF wire load at ntrap). The trap's
* capacitor is kept small, because in the running mixer every capacitance at
* md takes RF current (a trap of 2 nH and 0.47 pF took 5.4 dB of conversion
* gain), so the filter's 3 nH carries most of the rejection. cs itself stays
* free at twice the LO: a trap there took 4 dB of conversion gain.
Xltail  md      cs      vss  inductor  l=3n    q=12.5 turns=3 width=17u diameter=276u
XCtail  md      cs      cap_cmim  w=14.9u  l=14.9u                   $ 0.34 pF
Xltrap  md      ntrap   vss  inductor  l=7n    q=12.5 turns=4 width=12u diameter=321u
XCtrap  ntrap   vss     cap_cmim  w=7.05u  l=7.05u                   $ 0.08 pF

* tank, L/2 per side from the centre tap
* 1.94 nH with the coil's own capacitance tunes as 2 nH did without it.
Xlt1    vdd     t1      vss  inductor  l=1.94n q=12.5 turns=3 width=21u diameter=243u
Xlt2    vdd     t2      vss  inductor  l=1.94n q=12.5 turns=3 width=21u diameter=243u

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
