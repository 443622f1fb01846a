* ==============================================================================
* bias.spice   reference mirror, cascode stage bias and branch biases
* ==============================================================================

.subckt bias ibias en en_b vg vgp nb_buf nb_det vdd vss

* ------------------------------------------------------------------------------
* Reference stack
* ------------------------------------------------------------------------------
* The cascode diode lifts the pin to about 1.0 V at ss_cold, still inside the
* reference's compliance, so the pin switch is a PMOS.
Xpin     ibias  en_b   ncas   vdd  sg13_lv_pmos w=2u   l=0.2u  ng=1  $ 10 uA at a few mV drop, l=0.2u for low off leakage
Xcas     ncas   ncas   nref   vss  sg13_lv_nmos w=4u   l=0.25u ng=1  $ cascode diode, wide for a low pin voltage
Xref     nref   nref   vss    vss  sg13_lv_nmos w=2u   l=1u    ng=1  $ unit device, sets the nb level
Xcref    nref   vss    cap_cmim w=10u l=10u                          $ 0.15 pF

* ------------------------------------------------------------------------------
* Branch biases
* ------------------------------------------------------------------------------
* Both outputs are nref behind an RC low-pass, so IF ripple on the buffer's
* bias line does not reach the detector tails.
Xrbuf    nref   nb_buf vss    rppd     w=0.5u l=40u b=0              $ about 20 kohm
Xcbuf    nb_buf vss    cap_cmim w=18u l=18u                          $ 0.5 pF, 10 ns with the feed
Xrdet    nref   nb_det vss    rppd     w=0.5u l=40u b=0              $ about 20 kohm
Xcdet    nb_det vss    cap_cmim w=18u l=18u                          $ 0.5 pF, 10 ns with the feed

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* The cascode holds the copy at the drain voltage of the reference, which
* matters because the unit device changes its current by about 30 %/V.
Xmir     nmir   nref   vss    vss  sg13_lv_nmos w=2u   l=1u    ng=1  $ unit copy, 10 uA
Xmcas    pg     ncas   nmir   vss  sg13_lv_nmos w=4u   l=0.25u ng=1  $ matches the cascode diode
Xpdio    pg     pg     vdd    vdd  sg13_lv_pmos w=12u  l=1u    ng=6  $ 6 fingers at 10 uA, low VSG for headroom
Xpout    rep    pg     vdd    vdd  sg13_lv_pmos w=44u  l=1u    ng=22 $ 22 fingers, 36.7 uA into the replica
Xpgp     vgp    pg     vdd    vdd  sg13_lv_pmos w=32u  l=1u    ng=16 $ 16 fingers, 26.7 uA into the vgp branch
Xpoff    pg     en     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds the mirror off in power-down

* ------------------------------------------------------------------------------
* Stage replica
* ------------------------------------------------------------------------------
* Two fingers of Mcs under two fingers of the pair, both at the stage's
* current density. The Mcs copy takes its gate from the top of the stack, so
* it works at the drain voltage of Mcs and the stage current follows the
* reference at every corner.
Xrepc    rep    vgp    csrep  vss  sg13_lv_nmos w=5.34u l=0.13u ng=2 $ pair finger density at 0.65 mA per side
Xrep     csrep  rep    vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ two fingers of Mcs (72)
Xcrep    rep    vss    cap_cmim w=14u l=14u                          $ 0.3 pF, RF short on the replica side
Xfeed    rep    vg     vss    rppd     w=0.5u l=19u b=0              $ about 10 kohm, 60 x the 160 ohm at the Mcs gate

* ------------------------------------------------------------------------------
* Pair gate bias
* ------------------------------------------------------------------------------
* vgp is one pair VGS over an IR drop. The diode runs at the pair's current
* density with its source lifted like the pair's, so the common-source node
* sits at the resistor's drop, about 0.23 V, at every corner. The tail filter
* and trap keep the ripple at twice the LO off the Mcs drain, so Mcs needs no
* margin for its trough, and the pair gets the headroom at 1.14 V. Mcs keeps
* about 40 mV over its saturation voltage at ff_hot.
Xgp      vgp    vgp    ngr    vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ two pair fingers at 13 uA each
Xrgp     ngr    ngp    vss    rppd     w=0.5u l=16u b=0              $ about 8.2 kohm, 0.22 V at 26.7 uA
Xgpsw    ngp    en     vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=1  $ opens the branch in power-down
Xpugp    vgp    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ holds vgp and the pair gates at vdd in power-down

* ------------------------------------------------------------------------------
* Power-down pull-downs
* ------------------------------------------------------------------------------
Xdnref   nref   en_b   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ carries no current, short l for low leakage
Xdnbuf   nb_buf en_b   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
Xdndet   nb_det en_b   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
Xdnrep   rep    en_b   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
Xdnvg    vg     en_b   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends bias
