applmv wake-up: enable to ready at both ends of the control range
* ==============================================================================
* wake.sp   two wake-ups, sequencer in d_cosim, analog as transistors
* ==============================================================================
* The Icarus image runs once per ngspice process, so both ends of the control
* range share one transient. The second wake-up, at vdd - 0.1 V, follows four
* cycles with enable low and also shows that a stale osc_ok cannot raise
* ready.

.include spice/applmv.spice
.include spice/applmv_front.spice
.include spice/applmv_seq_cosim.spice
.include benches/tank_noise.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* sequencer image
* ------------------------------------------------------------------------------
* The sign-off tool links the image into the run folder, because ngspice
* lowers the case of the path. A 100 ps output delay exceeds the 60 ps
* maximum step, so the model never truncates a step to post an output.
.model seq_cosim d_cosim(simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/applmv_seq.vvp"])

* ------------------------------------------------------------------------------
* schedule
* ------------------------------------------------------------------------------
* Rising clock edges fall on 36.25 ns + k tclk. Enable changes 1.25 ns after
* an edge, the first time after the first edge. The run pauses at each
* ready, and the control block places the second enable and the end of the
* run on clock edges from there, tail cycles after each ready. t_limit only
* ends a run in which ready never rises.
* The LO has settled some 200 ns before ready, so a tail of four cycles
* shows its final amplitude. An LO still rising at ready with the start-up's
* 40 ns time constant would read at most 2 % high near 0.8. Against 16
* cycles, a 200 ns final window and enable at 100 ns (0fb3af7), this read
* ready_amplitude 1.0003 and 1.0027 at tt and ss_cold for 1.0015 and 1.0048,
* t_ready_us 0.6865 at both, with 31 % fewer time points.
.param tclk=31.25n
.param t_clock=36.25n
.param t_enable1=37.5n
.param tail=4
.param t_limit=5u
.csparam tclk={tclk}
.csparam t_clock={t_clock}
.csparam t_enable1={t_enable1}
.csparam tail={tail}
.csparam t_limit={t_limit}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)
Vtune_src  vtune_in 0        pwl(0 0.1 {t_limit} 0.1)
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
* The clock starts after rst_n is released. An edge in the first few
* nanoseconds made ngspice reject a step, which the Icarus side cannot undo.
Vclk       clk_src  0        pulse(0 {vdd} {t_clock} 100p 100p {tclk/2 - 100p} {tclk})
Rclk       clk_src  clk      100
Vrst       rst_src  0        pwl(0 0 20n 0 20.1n {vdd})
Rrst       rst_src  rst_n    100
Ven        en_src   0        pwl(0 0 {t_enable1} 0 {t_enable1 + 0.1n} {vdd})
Ren        en_src   enable   100

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* A differential current of gm times three sigma of the pair offset
* (10 mS x 8 mV) follows bias_en with a 10 ns lag.
Bramp      ramp_in  0        v = v(xdut.bias_en)/{vdd}
Rramp      ramp_in  ramp     10k
Cramp      ramp     0        1p
Boffset    t1       t2       i = 80u*v(ramp)

* The tank noise is the multisine of benches/tank_noise.spice at 8 pA/rtHz,
* the smallest density that .noise gives at the tank in the receive state
* over the corners. A .noise run before the transient would start the Icarus
* image, which then cannot run again.
Xnoise     t1       t2       tank_noise density=8p

Xdut vdd 0 rf_in if_p if_n vtune ibias clk rst_n enable ready timeout t1 t2 p1 p2
+    applmv

* ------------------------------------------------------------------------------
* integration
* ------------------------------------------------------------------------------
* Trapezoidal integration adds no damping, so the LO amplitude holds at
* 60 ps steps, about 7 per cycle. Against 20 ps steps the final amplitudes
* and, at the top of the band, the rectifier output moved by under 1 %, and
* ready rose on the same clock edges, with a third of the time points. It
* lowers the LO by (w h)^2 / 12, about 7 %, which does not matter here. The
* Icarus side cannot step back, so every rejected step shows as a time
* reversal. xtrtol relaxes the truncation check until the 60 ps maximum sets
* every step, and reltol=1e-3 moved the final amplitude by under 0.1 %
* against 1e-4.
.options method=trap reltol=1e-3

.control
set xtrtol=100
save v(t1) v(t2) v(ready) v(timeout) v(enable) i(vdd_src)
save v(xdut.osc_ok) v(xdut.bias_en) v(xdut.pre)
let half = supply/2
let vtune_high = supply - 0.1
let t_enable1_end = t_enable1 + 0.1n

* first wake-up, paused at ready or timeout
stop when v(ready) > $&half
stop when v(timeout) > $&half
tran 60p $&t_limit 0 60p
let last = length(time) - 1
let woke1 = v(ready)[last] gt half
let woke2 = 0

* second wake-up
* Enable falls tail clock edges after the first ready, and vtune steps
* with it. The run pauses again when enable rises, so that the stop at ready
* is armed only after ready has fallen.
if woke1
  let edge1 = t_clock + floor((time[last] - t_clock)/tclk)*tclk
  let t_disable = edge1 + tail*tclk + 1.25n
  let t_disable_end = t_disable + 0.1n
  let t_vtune_end = t_disable + 1n
  let t_enable2 = t_disable + 4*tclk
  let t_enable2_end = t_enable2 + 0.1n
  alter @ven[pwl] = [ 0 0 $&t_enable1 0 $&t_enable1_end $&supply $&t_disable $&supply $&t_disable_end 0 $&t_enable2 0 $&t_enable2_end $&supply ]
  alter @vtune_src[pwl] = [ 0 0.1 $&t_disable 0.1 $&t_vtune_end $&vtune_high ]
  delete all
  stop when time > $&t_enable2
  resume
  delete all
  stop when v(ready) > $&half
  stop when v(timeout) > $&half
  resume
  let last = length(time) - 1
  let woke2 = v(ready)[last] gt half
end

* end of the run, tail clock edges after the second ready
if woke2
  let edge2 = t_clock + floor((time[last] - t_clock)/tclk)*tclk
  let t_end = edge2 + tail*tclk + 1.25n
  delete all
  stop when time > $&t_end
  resume
end

if woke1 & woke2
  let vtank = v(t1) - v(t2)
  let idd = -i(vdd_src)
  let t_stop = time[length(time) - 1]
  set wr_singlescale
  set wr_vecnames
  wrdata wake.dat vtank v(enable) v(ready) v(xdut.bias_en) v(xdut.osc_ok) idd

  * edges
  meas tran t_enable_rise1 when v(enable)=$&half rise=1
  meas tran t_enable_fall when v(enable)=$&half fall=1
  meas tran t_enable_rise2 when v(enable)=$&half rise=2
  meas tran t_ready_rise1 when v(ready)=$&half rise=1
  meas tran t_ready_fall when v(ready)=$&half fall=1
  meas tran t_ready_rise2 when v(ready)=$&half rise=2
  meas tran t_bias_rise1 when v(xdut.bias_en)=$&half rise=1
  meas tran t_bias_rise2 when v(xdut.bias_en)=$&half rise=2
  meas tran t_pre_fall1 when v(xdut.pre)=$&half fall=1
  meas tran t_pre_fall2 when v(xdut.pre)=$&half fall=2
  meas tran timeout_max max v(timeout)
  meas tran osc_ok_idle find v(xdut.osc_ok) at=$&t_enable_rise2

  * supply current in the bias step
  meas tran idd_peak_bias1 max idd from=$&t_bias_rise1 to=$&t_pre_fall1
  meas tran idd_peak_bias2 max idd from=$&t_bias_rise2 to=$&t_pre_fall2

  * amplitudes, rms over 5 ns before ready and over the final 50 ns
  let ready_from1 = t_ready_rise1 - 5n
  let ready_from2 = t_ready_rise2 - 5n
  let final_from1 = t_enable_fall - 50n
  let final_from2 = t_stop - 50n
  meas tran rms_ready1 rms vtank from=$&ready_from1 to=$&t_ready_rise1
  meas tran rms_final1 rms vtank from=$&final_from1 to=$&t_enable_fall
  meas tran rms_ready2 rms vtank from=$&ready_from2 to=$&t_ready_rise2
  meas tran rms_final2 rms vtank from=$&final_from2 to=$&t_stop
  meas tran vmax_t1 max v(t1)
  meas tran vmax_t2 max v(t2)

  * checks
  if timeout_max > half
    echo "Error: timeout asserted"
  end
  if t_ready_fall > t_enable_rise2
    echo "Error: ready stayed high with enable low"
  end
  if osc_ok_idle > half
    echo "Error: osc_ok still high when enable rose again"
  end
  if t_enable_fall - t_ready_rise1 < tail*tclk
    echo "Error: first wake-up has less than its tail after ready"
  end
  if t_stop - t_ready_rise2 < tail*tclk
    echo "Error: second wake-up has less than its tail after ready"
  end

  * figures
  let t_ready1_us = (t_ready_rise1 - t_enable_rise1)*1e6
  let t_ready2_us = (t_ready_rise2 - t_enable_rise2)*1e6
  let ready_amplitude1 = rms_ready1/rms_final1
  let ready_amplitude2 = rms_ready2/rms_final2
  let final_amplitude1_v = sqrt(2)*rms_final1
  let final_amplitude2_v = sqrt(2)*rms_final2
  let idd_peak_bias1_ma = idd_peak_bias1*1e3
  let idd_peak_bias2_ma = idd_peak_bias2*1e3
  let t_ready_us = (t_ready1_us + t_ready2_us + abs(t_ready1_us - t_ready2_us))/2
  let ready_amplitude = (ready_amplitude1 + ready_amplitude2 - abs(ready_amplitude1 - ready_amplitude2))/2
  let vmax_v = (vmax_t1 + vmax_t2 + abs(vmax_t1 - vmax_t2))/2
  let idd_peak_bias_ma = (idd_peak_bias1_ma + idd_peak_bias2_ma + abs(idd_peak_bias1_ma - idd_peak_bias2_ma))/2
  print t_ready1_us
  print t_ready2_us
  print ready_amplitude1
  print ready_amplitude2
  print final_amplitude1_v
  print final_amplitude2_v
  print idd_peak_bias1_ma
  print idd_peak_bias2_ma
  print t_ready_us
  print ready_amplitude
  print vmax_v
  print idd_peak_bias_ma
else
  if v(timeout)[length(time) - 1] > half
    echo "Error: timeout asserted"
  else
    echo "Error: a wake-up ended without ready"
  end
end
.endc

.end
