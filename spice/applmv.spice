* ==============================================================================
* applmv.spice   applmv macro: analog front and wake-up sequencer
* ==============================================================================
* The bench includes one view of applmv_seq: the d_cosim wrapper or the
* synthesised kit-cell netlist.

.subckt applmv vdd vss rf_in if_p if_n vtune ibias clk rst_n enable ready timeout
+ t1 t2 p1 p2

Xfront  vdd vss rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2
+ p1 p2 cs applmv_front
Xseq    clk rst_n enable osc_ok bias_en det_en pre clk_det ready timeout vdd vss
+ applmv_seq

.ends applmv
