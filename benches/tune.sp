applmv tuning: LO at both ends of the control range and start-up time
* ==============================================================================
* tune.sp   free-running LO at vtune = 0.1 V and vdd - 0.1 V
* ==============================================================================
* Each run starts from power-down and releases the bias at 20 ns as the
* sequencer does. Trapezoidal integration with a 2 ps maximum step lowers
* an LC frequency by (w h)^2 / 12, about 0.005 %, and each frequency is
* corrected by that term for the mean step actually taken.

.include spice/applmv_front.spice

.param vtsel=0 enl=0 ksigma=0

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
* controls, released at 20 ns with 100 ps edges from 100 ohm
* ------------------------------------------------------------------------------
Ven        en_src   0        pwl(0 {enl*vdd} 20n {enl*vdd} 20.1n {vdd})
Ren        en_src   bias_en  100
Rdet       en_src   det_en   100
Vclk       clk_src  0        pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Rclk       clk_src  clk_det  100
* osc_ok drives one flip-flop input
Cosc_ok    osc_ok   0        3f

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* A differential current of gm times three sigma of the pair offset
* (10 mS x 8 mV) steps with the bias, and seeded noise sized from .noise
* stands in for the silent devices. Its 100 ps sample time keeps nine
* tenths of the density at 2.4 GHz, and shorter samples cut the time step.
Ioffset    t1       t2       pwl(0 0 20n 0 40n 80u)
Inoise     t1       t2       dc 0 ac 0 trrandom(2 100p 0 {ksigma} 0)

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en clk_det osc_ok t1 t2 applmv_front

.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* kick sized from .noise at the receive operating point
alterparam enl = 1
reset
op
noise v(t1,t2) vrf lin 1 2.4e9 2.4e9
setplot const
let vn_tank = noise1.onoise_spectrum
alter @vrf[acmag] = 0
alter @inoise[acmag] = 1
ac lin 1 2.4e9 2.4e9
setplot const
let z_tank = mag(ac1.v(t1)-ac1.v(t2))
let kick = vn_tank/z_tank*sqrt(5e9)
alterparam ksigma = $&kick
alterparam enl = 0

* both ends of the control range
let f_ghz = vector(2)
let t_start = vector(2)
let vmax_run = vector(2)
let run = 0
foreach sel 0 1
  alterparam vtsel = $sel
  reset
  tran 2p 500n 0 2p
  let vtank = v(t1) - v(t2)
  meas tran t_window trig vtank val=0 rise=1 td=430n targ vtank val=0 rise=101 td=430n
  meas tran t_first when vtank=0 rise=1 td=430n
  meas tran amp_final max vtank from=450n to=500n
  meas tran vmax_t1 max v(t1)
  meas tran vmax_t2 max v(t2)
  let in_window = (time ge t_first) and (time le t_first + t_window)
  let points = mean(in_window)*length(in_window)
  let step = t_window/points
  let f_raw = 100/t_window
  let level = 0.8*amp_final
  meas tran t_80 when vtank=$&level rise=1
  set result = $curplot
  setplot const
  let f_ghz[run] = {$result}.f_raw*(1 + (2*pi*{$result}.f_raw*{$result}.step)^2/12)/1e9
  let t_start[run] = ({$result}.t_80 - 20n)*1e6
  let vmax_run[run] = ({$result}.vmax_t1 + {$result}.vmax_t2 + abs({$result}.vmax_t1 - {$result}.vmax_t2))/2
  let run = run + 1
end

let f_low_ghz = f_ghz[0]
let f_high_ghz = f_ghz[1]
let t_start_us = (t_start[0] + t_start[1] + abs(t_start[0] - t_start[1]))/2
let vmax_v = (vmax_run[0] + vmax_run[1] + abs(vmax_run[0] - vmax_run[1]))/2
let kick_ua = kick*1e6
print f_low_ghz
print f_high_ghz
print t_start_us
print vmax_v
print kick_ua
.endc

.end
