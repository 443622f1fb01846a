applmv tuning: LO at both ends of the control range and start-up time
* ==============================================================================
* tune.sp   free-running LO at vtune = 0.1 V and vdd - 0.1 V
* ==============================================================================
* Each run starts from power-down and releases the stage at 5 ns as the
* sequencer does. The LO amplitude, the peak of t1 - t2, is read over the
* last 10 ns and over the 10 ns that end 60 ns earlier. Only when the two
* agree within 2 % is the start time taken, to the first crossing of 80 % of
* the later amplitude. A run that has not settled prints no t_start_us, so
* the start-up row has no figure. The LO is counted over the last 100 cycles.

.include spice/applmv_front.spice
.include benches/tank_noise.spice

.param vtsel=0 enl=0 noise_density=0

* The slow corners settle slowest at vtune = 0.1 V, where the two windows
* differed by 1.8 % after 450 ns at ss_cold and at the crossing ss_cold_high
* (1.32 V, 0 C). At vdd - 0.1 V ss_cold_high settles slowest: its windows
* differed by 2.3 % after 420 ns and by 1.0 % after 460 ns, and a 1.5 us run
* held 0.742 V from 600 ns on, 0.4 % above the later window of 460 ns.
.csparam t_stop_low=450n
.csparam t_stop_high=460n

* Trapezoidal integration lowers an LC frequency by about (w h)^2 / 12, 0.5 %
* to 0.8 % at 18 ps, and each frequency is corrected by that term for the mean
* step actually taken. After the correction, 15, 18 and 20 ps read f_low
* 0.06, 0.08 and 0.11 % above a 2 ps run at tt (2.2541 GHz) and f_high 0.04,
* 0.06 and 0.09 % below it (2.732 GHz). At ss_cold and ff_hot, 18 ps read
* both within 0.08 % of a 5 ps run.
.csparam t_step=18p

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {0.1 + vtsel*(vdd - 0.2)}
Rtune      vtune_in vtune    1k
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* RF input terminated, ADC load
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1
Rrf        rf_src   rf_in    50
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

* ------------------------------------------------------------------------------
* controls, 100 ps edges from 100 ohm
* ------------------------------------------------------------------------------
* bias_en and pre rise at 5 ns, on a clock edge. Eight cycles later pre
* falls and det_en rises, and the gated comparator clock gives its first
* edge one cycle after that. enl = 1 holds the receive state for the
* operating point.
Ven        en_src   0        pwl(0 {enl*vdd} 5n {enl*vdd} 5.1n {vdd})
Ren        en_src   bias_en  100
Vpre       pre_src  0        pwl(0 0 5n 0 5.1n {(1-enl)*vdd} 255n {(1-enl)*vdd} 255.1n 0)
Rpre       pre_src  pre      100
Vdet       det_src  0        pwl(0 {enl*vdd} 255n {enl*vdd} 255.1n {vdd})
Rdet       det_src  det_en   100
Vclk       clk_src  0        pulse(0 {vdd} 286.25n 100p 100p 15.525n 31.25n)
Rclk       clk_src  clk_det  100
* osc_ok drives one flip-flop input
Cosc_ok    osc_ok   0        3f

* ------------------------------------------------------------------------------
* start-up kick and tank probe
* ------------------------------------------------------------------------------
* A differential current of gm times three sigma of the pair offset
* (10 mS x 8 mV) steps with the bias, and a multisine of the tank noise
* density from .noise stands in for the silent devices.
Ioffset    t1       t2       pwl(0 0 5n 0 25n 80u)
Xnoise     t1       t2       tank_noise density={noise_density}
Iprobe     t1       t2       dc 0 ac 0

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs applmv_front

* trtol = 1000 lets the maximum step set every step. reltol = 1e-3 moved no
* figure by more than 5 ppm against 1e-4.
.options method=trap reltol=1e-3 trtol=1000

.control
set wr_singlescale
set wr_vecnames
define larger(a, b) (a + b + abs(a - b))/2

* kick sized from .noise at the receive operating point
alterparam enl = 1
reset
op
noise v(t1,t2) vrf lin 1 2.4e9 2.4e9
setplot const
let vn_tank = noise1.onoise_spectrum
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 2.4e9 2.4e9
setplot const
let z_tank = mag(ac1.v(t1)-ac1.v(t2))
let kick = vn_tank/z_tank
alterparam noise_density = $&kick
alterparam enl = 0

* terminals of the devices on the tank nodes and the pair gates
save v(t1) v(t2) v(p1) v(p2) v(vtune) v(vdd) v(xdut.d1) v(xdut.d2)
+    v(cs) v(xdut.vgp) v(xdut.pre_b)

* both ends of the control range
let f_ghz = 0*vector(2)
let counted = 0*vector(2)
let amp_early = 0*vector(2)
let amp_late = 0*vector(2)
let settled = 0*vector(2)
let t_start = 0*vector(2)
let step_ps = 0*vector(2)
let vmax_varactor = 0*vector(2)
let vmax_pair = 0*vector(2)
let vmax_precharge = 0*vector(2)
let run = 0
foreach sel 0 1
  alterparam vtsel = $sel
  let t_stop = t_stop_low + $sel*(t_stop_high - t_stop_low)
  reset
  tran $&t_step $&t_stop 0 $&t_step
  let vtank = v(t1) - v(t2)

  * amplitude in two 10 ns windows with 50 ns between them
  let early_from = t_stop - 70n
  let early_to = t_stop - 60n
  let late_from = t_stop - 10n
  let amp_a = -1
  let amp_b = -1
  meas tran amp_a max vtank from=$&early_from to=$&early_to
  meas tran amp_b max vtank from=$&late_from to=$&t_stop
  let settled_run = (amp_a gt 0) and (amp_b gt 0) and (abs(amp_b - amp_a) le 0.02*amp_b)

  * start time against the settled amplitude, only once settled
  let t_80 = -1
  if settled_run
    let level = 0.8*amp_b
    meas tran t_80 when vtank=$&level rise=1
  end

  * last 100 cycles, placed from the period of the last 10 ns
  let t_ten = -1
  let t_window = -1
  let t_first = -1
  meas tran t_ten trig vtank val=0 rise=1 td=$&late_from targ vtank val=0 rise=11 td=$&late_from
  if t_ten gt 0
    let count_from = t_stop - 10.15*t_ten
    meas tran t_window trig vtank val=0 rise=1 td=$&count_from targ vtank val=0 rise=101 td=$&count_from
    meas tran t_first when vtank=0 rise=1 td=$&count_from
  end
  let counted_run = (t_window gt 0) and (t_first gt 0)
  let f_raw = 0
  let step = 0
  if counted_run
    let in_window = (time ge t_first) and (time le t_first + t_window)
    let points = mean(in_window)*length(in_window)
    let step = t_window/points
    let f_raw = 100/t_window
  end

  * every terminal pair of each device over the whole run
  let d1 = v(xdut.d1)
  let d2 = v(xdut.d2)
  let cs = v(cs)
  let vgp = v(xdut.vgp)
  let pre_b = v(xdut.pre_b)
  let varactor = larger(abs(v(t1) - v(vtune)), abs(v(t2) - v(vtune)))
  let pair1 = larger(larger(abs(d1 - v(p1)), abs(d1 - cs)), larger(abs(v(p1) - cs), abs(d1)))
  let pair2 = larger(larger(abs(d2 - v(p2)), abs(d2 - cs)), larger(abs(v(p2) - cs), abs(d2)))
  let pair = larger(larger(pair1, pair2), larger(larger(abs(v(p1)), abs(v(p2))), abs(cs)))
  let switch1 = larger(larger(abs(v(p1) - pre_b), abs(v(p1) - vgp)), abs(v(p1) - v(vdd)))
  let switch2 = larger(larger(abs(v(p2) - pre_b), abs(v(p2) - vgp)), abs(v(p2) - v(vdd)))
  let switch0 = larger(larger(abs(pre_b - vgp), abs(pre_b - v(vdd))), abs(vgp - v(vdd)))
  let precharge = larger(larger(switch1, switch2), switch0)

  set result = $curplot
  setplot const
  let counted[run] = {$result}.counted_run
  let f_ghz[run] = {$result}.f_raw*(1 + (2*pi*{$result}.f_raw*{$result}.step)^2/12)/1e9
  let amp_early[run] = {$result}.amp_a
  let amp_late[run] = {$result}.amp_b
  let settled[run] = {$result}.settled_run and ({$result}.t_80 gt 0)
  let step_ps[run] = {$result}.step*1e12
  let t_start[run] = ({$result}.t_80 - 5n)*1e6
  let vmax_varactor[run] = vecmax({$result}.varactor)
  let vmax_pair[run] = vecmax({$result}.pair)
  let vmax_precharge[run] = vecmax({$result}.precharge)
  let run = run + 1
end

let amp_early_low_v = amp_early[0]
let amp_late_low_v = amp_late[0]
let settled_low = settled[0]
let amp_early_high_v = amp_early[1]
let amp_late_high_v = amp_late[1]
let settled_high = settled[1]
let t_start_low_us = t_start[0]
let t_start_high_us = t_start[1]
let step_low_ps = step_ps[0]
let step_high_ps = step_ps[1]
let vmax_varactor_v = vecmax(vmax_varactor)
let vmax_pair_v = vecmax(vmax_pair)
let vmax_precharge_v = vecmax(vmax_precharge)
let vmax_v = vecmax(larger(larger(vmax_varactor, vmax_pair), vmax_precharge))
* kick as the RMS current of the 56 tones
let kick_ua = kick*sqrt(1.12e9)*1e6
print amp_early_low_v
print amp_late_low_v
print settled_low
print amp_early_high_v
print amp_late_high_v
print settled_high

* A run that has not settled gives no start time, so the row has no figure.
if counted[0]
  let f_low_ghz = f_ghz[0]
  print f_low_ghz
  print step_low_ps
end
if counted[1]
  let f_high_ghz = f_ghz[1]
  print f_high_ghz
  print step_high_ps
end
let settled_both = settled[0]*settled[1]
if settled_both
  let t_start_us = vecmax(t_start)
  print t_start_low_us
  print t_start_high_us
  print t_start_us
end
print vmax_v
print vmax_varactor_v
print vmax_pair_v
print vmax_precharge_v
print kick_ua
.endc

.end
