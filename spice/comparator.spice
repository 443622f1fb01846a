* ==============================================================================
* comparator.spice   clocked latch comparator with cleared SR output
* ==============================================================================

.subckt comparator inp inn clk en osc_ok vdd vss

* ------------------------------------------------------------------------------
* Input filter
* ------------------------------------------------------------------------------
* Each clock edge moves the tail node by about 0.4 V, and the input pair's gate
* capacitance couples that onto its inputs. The RC keeps this kickback off the
* rectifier's outputs, whose pull-down is only their 10 uA tail, so the kicks
* would otherwise pump them up by tens of mV.
Xrinp    inp    gp     vss    rppd     w=0.5u l=77u b=0             $ about 40 kohm
Xrinn    inn    gn     vss    rppd     w=0.5u l=77u b=0             $ about 40 kohm
Xcgp     gp     vss    cap_cmim w=18u l=18u                         $ 0.5 pF, 20 ns with the resistor
Xcgn     gn     vss    cap_cmim w=18u l=18u                         $ 0.5 pF

* ------------------------------------------------------------------------------
* Latch stage
* ------------------------------------------------------------------------------
* Node op falls first when inp is above inn. The tail is weak on purpose: it
* keeps the input pair near weak inversion while xp and xn fall, which raises
* the gain ahead of the latch and cuts the latch's share of the offset.
Xtail    tail   clk    vss    vss  sg13_lv_nmos w=1u   l=2u    ng=1 $ weak tail, see above
Xinp     xp     gp     tail   vss  sg13_lv_nmos w=16u  l=1u    ng=4 $ 16 um2, sets most of the offset
Xinn     xn     gn     tail   vss  sg13_lv_nmos w=16u  l=1u    ng=4 $ same as Xinp
Xnlp     op     on     xp     vss  sg13_lv_nmos w=4u   l=0.5u  ng=1 $ 2 um2, offset divided by the input gain
Xnln     on     op     xn     vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
Xplp     op     on     vdd    vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1 $ 1 um2
Xpln     on     op     vdd    vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
Xpcxp    xp     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets 30 fF well within half a period
Xpcxn    xn     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpcop    op     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpcon    on     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Set and reset
* ------------------------------------------------------------------------------
* Equal inverters on op and on keep the latch loads balanced.
Xsetn    set    op     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic runs at 32 MHz, so minimum sizes
Xsetp    set    op     vdd    vdd  sg13_lv_pmos w=1u   l=0.2u  ng=1 $ l=0.2u for low off leakage
Xrstn    rst    on     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrstp    rst    on     vdd    vdd  sg13_lv_pmos w=1u   l=0.2u  ng=1
Xclrn    clr    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xclrp    clr    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.2u  ng=1

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* The clear input sits in the NOR3 of q, so q is low whenever en is low,
* whatever the clock and the latch stage are doing.
Xq1p     q1     rst    vdd    vdd  sg13_lv_pmos w=1.5u l=0.2u  ng=1 $ wider, three in series
Xq2p     q2     clr    q1     vdd  sg13_lv_pmos w=1.5u l=0.2u  ng=1
Xq3p     q      qb     q2     vdd  sg13_lv_pmos w=1.5u l=0.2u  ng=1
Xq1n     q      rst    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ short l, NMOS leakage rises with l here
Xq2n     q      clr    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xq3n     q      qb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xqb1p    qb1    set    vdd    vdd  sg13_lv_pmos w=1.5u l=0.2u  ng=1
Xqb2p    qb     q      qb1    vdd  sg13_lv_pmos w=1.5u l=0.2u  ng=1
Xqb1n    qb     set    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xqb2n    qb     q      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
Xob1n    qn     q      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xob1p    qn     q      vdd    vdd  sg13_lv_pmos w=1u   l=0.2u  ng=1
Xob2n    osc_ok qn     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ drives the wire to the synchroniser
Xob2p    osc_ok qn     vdd    vdd  sg13_lv_pmos w=2u   l=0.2u  ng=1

.ends comparator
