applmv power-down: supply and reference-pin current, clock running
* ==============================================================================
* pd.sp   power-down current with the synthesised sequencer
* ==============================================================================
* rst_n is pulsed low first so that every flip-flop of the synthesised
* sequencer starts from a known state.

.include spice/applmv.spice
.include spice/applmv_front.spice
.include build/rtl/applmv_seq.spice

.param tclk=31.25n

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)
* low end of the control range, for the largest varactor gate voltage
Vtune_src  vtune_in 0        0.1
Rtune      vtune_in vtune    1k

* ------------------------------------------------------------------------------
* RF input terminated, ADC and MCU loads
* ------------------------------------------------------------------------------
Vrf        rf_src   0        0
Rrf        rf_src   rf_in    50
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p
Cready     ready    0        5f
Ctimeout   timeout  0        5f

* ------------------------------------------------------------------------------
* clock and controls, 100 ps edges from 100 ohm
* ------------------------------------------------------------------------------
Vclk       clk_src  0        pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
Rclk       clk_src  clk      100
Vrst       rst_src  0        pwl(0 0 20n 0 20.1n {vdd})
Rrst       rst_src  rst_n    100
Ven        en_src   0        0
Ren        en_src   enable   100

Xdut vdd 0 rf_in if_p if_n vtune ibias clk rst_n enable ready timeout t1 t2 p1 p2
+    applmv

* The sequencer's kit cells make each step costly, and the default trtol
* rejected a quarter of the steps at the clock edges. trtol = 20 read idd_ua
* 0.3888 and 1.4745 uA against 0.3943 and 1.4820 uA at tt and ff_hot with
* about two thirds of the Newton iterations.
.options method=gear reltol=1e-4 trtol=20

.control
save i(vdd_src) i(vbench) v(vdd_in) v(ready) v(timeout) v(xdut.bias_en) v(xdut.det_en)
* The run ends 8 clock cycles after the first rising edge that follows the
* reset, and the mean is taken over those cycles. At tt and ff_hot idd_ua
* read 0.3992 and 1.4814 uA, against 0.4014 and 1.4840 uA over the last 8
* cycles of a 500 ns run, which took 1.75 times the time points.
tran 100p 286.25n 0 1n

* mean over the last 8 clock cycles
meas tran i_supply avg i(vdd_src) from=36.25n to=286.25n
meas tran i_reference avg i(vbench) from=36.25n to=286.25n
meas tran outputs_high max v(xdut.bias_en) from=36.25n to=286.25n
meas tran vdd_level avg v(vdd_in) from=36.25n to=286.25n

let supply_ua = -i_supply*1e6
let reference_ua = -i_reference*1e6
let idd_ua = supply_ua + reference_ua
print supply_ua
print reference_ua

* a sequencer that left power-down voids the figure
if outputs_high > 0.5*vdd_level
  echo "Error: bias_en is high with enable low"
else
  print idd_ua
end
.endc

.end
