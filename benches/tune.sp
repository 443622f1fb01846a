applmv tuning: LO at both ends of the control range and start-up time
* ==============================================================================
* tune.sp   free-running LO at vtune = 0.1 V and vdd - 0.1 V
* ==============================================================================
* Each run starts from power-down and releases the stage at 5 ns as the
* sequencer does. The LO is within 2 % of its final amplitude 375 ns after
* the release at every corner, so it is counted over the 50 cycles after
* 380 ns, and the run stops at 405 ns. Trapezoidal integration with a 5 ps
* maximum step lowers an LC frequency by (w h)^2 / 12, about 0.05 %, and
* each frequency is corrected by that term for the mean step actually taken.

.include spice/applmv_front.spice
.include benches/tank_noise.spice

.param vtsel=0 enl=0 noise_density=0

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
let f_ghz = vector(2)
let t_start = vector(2)
let vmax_varactor = vector(2)
let vmax_pair = vector(2)
let vmax_precharge = vector(2)
let run = 0
foreach sel 0 1
  alterparam vtsel = $sel
  reset
  tran 5p 405n 0 5p
  let vtank = v(t1) - v(t2)
  meas tran t_window trig vtank val=0 rise=1 td=380n targ vtank val=0 rise=51 td=380n
  meas tran t_first when vtank=0 rise=1 td=380n
  meas tran amp_final max vtank from=390n to=405n
  let in_window = (time ge t_first) and (time le t_first + t_window)
  let points = mean(in_window)*length(in_window)
  let step = t_window/points
  let f_raw = 50/t_window
  let level = 0.8*amp_final
  meas tran t_80 when vtank=$&level rise=1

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
  let f_ghz[run] = {$result}.f_raw*(1 + (2*pi*{$result}.f_raw*{$result}.step)^2/12)/1e9
  let t_start[run] = ({$result}.t_80 - 5n)*1e6
  let vmax_varactor[run] = vecmax({$result}.varactor)
  let vmax_pair[run] = vecmax({$result}.pair)
  let vmax_precharge[run] = vecmax({$result}.precharge)
  let run = run + 1
end

let f_low_ghz = f_ghz[0]
let f_high_ghz = f_ghz[1]
let t_start_us = vecmax(t_start)
let vmax_varactor_v = vecmax(vmax_varactor)
let vmax_pair_v = vecmax(vmax_pair)
let vmax_precharge_v = vecmax(vmax_precharge)
let vmax_v = vecmax(larger(larger(vmax_varactor, vmax_pair), vmax_precharge))
* kick as the RMS current of the 56 tones
let kick_ua = kick*sqrt(1.12e9)*1e6
print f_low_ghz
print f_high_ghz
print t_start_us
print vmax_v
print vmax_varactor_v
print vmax_pair_v
print vmax_precharge_v
print kick_ua
.endc

.end
