* ==============================================================================
* applmv_seq_cosim.spice   sequencer in d_cosim with bridges and kit buffers
* ==============================================================================
* The bench defines the d_cosim model seq_cosim at top level and includes the
* kit standard-cell SPICE. supply defaults to the global vdd, so the input
* threshold sits at half the supply at every corner.

.subckt applmv_seq clk rst_n enable osc_ok bias_en det_en pre clk_det ready timeout vdd vss
+ supply={vdd}

* Input bridges
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(osc_ok vss)]
+ [d_clk d_rst_n d_enable d_osc_ok] seq_adc
.model seq_adc adc_bridge(in_low={supply/2} in_high={supply/2}
+ rise_delay=10p fall_delay=10p)

* Sequencer
Aseq [d_clk d_rst_n d_enable d_osc_ok]
+ [d_bias_en d_det_en d_pre d_clk_det d_ready d_timeout] seq_cosim

* Output bridges
Aoutputs [d_bias_en d_det_en d_pre d_clk_det d_ready d_timeout]
+ [%vd(a_bias_en vss) %vd(a_det_en vss) %vd(a_pre vss) %vd(a_clk_det vss)
+ %vd(a_ready vss) %vd(a_timeout vss)]
+ seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={supply} out_undef=0
+ t_rise=50p t_fall=50p)

* Output buffers
* Kit cells restore the levels to vdd and vss and give the outputs a
* transistor drive.
Xbias_en bias_en a_bias_en vdd vss sg13g2_buf_1
Xdet_en  det_en  a_det_en  vdd vss sg13g2_buf_1
Xpre     pre     a_pre     vdd vss sg13g2_buf_1
Xclk_det clk_det a_clk_det vdd vss sg13g2_buf_1
Xready   ready   a_ready   vdd vss sg13g2_buf_1
Xtimeout timeout a_timeout vdd vss sg13g2_buf_1

.ends applmv_seq
