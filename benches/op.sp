applmv operating point: stage current and pair headroom while receiving
* ==============================================================================
* op.sp   receive-state operating point of the stage
* ==============================================================================
* The stage current is read in the degeneration inductor, outside the drawn
* core, so the figure does not depend on device names. The headroom on the pair
* is taken at rest. The LO is not running, so these are the quiescent values the
* cascode bias sets. ibias_headroom_v is how far the ibias pin sits below vdd:
* the compliance that the user's 10 uA source needs.

.include spice/applmv_front.spice

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {vdd/2}
Rtune      vtune_in vtune    1k
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* receive state, RF terminated, ADC load
* ------------------------------------------------------------------------------
Vrf        rf_src   0        0
Rrf        rf_src   rf_in    50
Ven        bias_en  0        {vdd}
Vdet       det_en   0        {vdd}
Vpre       pre      0        0
Vclk       clk_det  0        0
Cosc_ok    osc_ok   0        3f
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs applmv_front

.control
op
let stage_ma = @l.xdut.xls.l1[i]*1e3
let cs_v = v(cs)
let vgp_v = v(xdut.vgp)
let vds_pair_v = (v(xdut.d1) + v(xdut.d2))/2 - v(cs)
let idd_ma = -i(vdd_src)*1e3
let ibias_headroom_v = v(vbench) - v(ibias)
print stage_ma
print cs_v
print vgp_v
print vds_pair_v
print idd_ma
print ibias_headroom_v
.endc

.end
