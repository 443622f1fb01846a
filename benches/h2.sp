applmv second harmonic: LO's second harmonic at the pin at both band edges
* ==============================================================================
* h2.sp   LO second harmonic at the RF pin, band edges
* ==============================================================================
* Two tone-free runs from the receive state at a 5 ps step, one with the LO
* at each band edge. The vtune search places the small-signal resonance
* 1.2 % below the edge, where the running LO usually lands. Each run then
* counts the LO at 25 ns and at 40 ns, moves vtune each time by the search's
* slope so that the LO lands on its target, and runs on to 125 ns.
* applmv_meas.h2 reads the harmonic over the last 50 ns after checking it
* against the 25 ns before. From the receive operating point the LO is full
* within 10 ns, and 15 ns after a vtune step it is within 0.1 % of its final
* amplitude (tt, runs of 180 ns with one step at 65 ns). Runs to 125 ns read
* within 0.07 dB of runs to 150 ns with the check over 50 ns, at tt, ss_cold
* and ff_hot.
* The trapezoidal rule answers a network at f as the real one at
* tan(pi f h) / (pi h), 0.19 % high at 4.8 GHz and 5 ps, while it runs the
* LO 0.05 % slow. The target is therefore set where the network sees the
* harmonic at twice the band edge: f = atan(2 pi f_edge h) / (2 pi h).

.include spice/applmv_front.spice
.include benches/tank_noise.spice

.param noise_density=0 vtv=0.35
.csparam vsupply={vdd}
.csparam f_edge_low=2.401g
.csparam f_edge_high=2.483g
.csparam lo_over_resonance=1.012
.csparam step=5p
.csparam t_adjust=25n
.csparam t_trim=40n
.csparam t_stop=125n

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {vtv}
Rtune      vtune_in vtune    1k
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* RF source, 50 ohm, no tone
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1
Rrf        rf_src   rf_in    50

* ------------------------------------------------------------------------------
* controls, receive state with the comparator clock stopped
* ------------------------------------------------------------------------------
Ven        en_src   0        {vdd}
Ren        en_src   bias_en  100
Rdet       en_src   det_en   100
Vpre       pre_src  0        0
Rpre       pre_src  pre      100
Vclk       clk_src  0        0
Rclk       clk_src  clk_det  100
Cosc_ok    osc_ok   0        3f

* ------------------------------------------------------------------------------
* ADC load
* ------------------------------------------------------------------------------
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

* ------------------------------------------------------------------------------
* start-up kick and tank probe
* ------------------------------------------------------------------------------
* The offset step comes at once, because the start is no figure here.
Ioffset    t1       t2       pwl(0 0 2n 80u)
Xnoise     t1       t2       tank_noise density={noise_density}
Iprobe     t1       t2       dc 0 ac 0

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs applmv_front

.options method=trap reltol=1e-4 trtol=1000

.control
set wr_singlescale
set wr_vecnames
define larger(a, b) (a + b + abs(a - b))/2

let v_bottom = 0.1
let v_top = vsupply - 0.1
let edges = vector(2)
let edges[0] = f_edge_low
let edges[1] = f_edge_high

* ------------------------------------------------------------------------------
* kick sized from .noise at the receive operating point
* ------------------------------------------------------------------------------
* Sized once at the receive bench's vtune, because the start is no figure.
alter @vrf[acmag] = 1
noise v(t1,t2) vrf lin 1 2.4e9 2.4e9
setplot const
let vn_tank = noise1.onoise_spectrum
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 2.4e9 2.4e9
let z = mag(v(t1) - v(t2))
set sweep = $curplot
setplot const
let kick = vn_tank/{$sweep}.z
destroy $sweep
alterparam noise_density = $&kick

print step > h2_runs.txt
let run = 0
foreach edge low high
  let f_edge = edges[run]
  let f_target = atan(2*pi*f_edge*step)/(2*pi*step)
  let resonance = f_target/lo_over_resonance

  * ----------------------------------------------------------------------------
  * vtune search
  * ----------------------------------------------------------------------------
  * False position on the peak of the tank impedance over 0.1 V to
  * vdd - 0.1 V, as in the receive bench.
  let v_low = v_bottom
  let v_high = v_top
  let e_low = 0
  let e_high = 0
  let side = 0
  let v_try = v_low
  let vtune_v = v_low
  let f_found = 0
  let search = 0
  let found = 0
  while search lt 10 and found eq 0
    if search eq 1
      let v_try = v_high
    end
    if search gt 1
      let v_try = v_low - e_low*(v_high - v_low)/(e_high - e_low)
    end
    alter @vtune_src[dc] = $&v_try
    ac lin 551 1.9e9 3.0e9
    let z = mag(v(t1) - v(t2))
    let index = vector(length(z))
    let k = vecmax((z ge vecmax(z))*index)
    let k = larger(k, 1) - larger(k - length(z) + 2, 0)
    let z_left = ln(z[k - 1])
    let z_centre = ln(z[k])
    let z_right = ln(z[k + 1])
    let f_peak = real(frequency[k]) + 2e6*0.5*(z_left - z_right)/(z_left - 2*z_centre + z_right)
    set sweep = $curplot
    setplot const
    let error = {$sweep}.f_peak - resonance
    let f_try = {$sweep}.f_peak
    destroy $sweep
    let vtune_v = v_try
    let f_found = f_try
    if search eq 0
      let e_low = error
      if error ge 0
        let found = 1
      end
    end
    if search eq 1
      let e_high = error
      if error le 0
        let found = 1
      end
    end
    if search gt 1
      if abs(error) lt 1e6
        let found = 1
      end
      if error lt 0
        let v_low = v_try
        let e_low = error
        if side eq -1
          let e_high = e_high/2
        end
        let side = -1
      else
        let v_high = v_try
        let e_high = error
        if side eq 1
          let e_low = e_low/2
        end
        let side = 1
      end
    end
    let search = search + 1
  end

  * resonance slope for the correction in the run
  let dv = 0.02
  if vtune_v gt v_top - 0.05
    let dv = -0.02
  end
  let v_slope = vtune_v + dv
  alter @vtune_src[dc] = $&v_slope
  ac lin 551 1.9e9 3.0e9
  let z = mag(v(t1) - v(t2))
  let index = vector(length(z))
  let k = vecmax((z ge vecmax(z))*index)
  let k = larger(k, 1) - larger(k - length(z) + 2, 0)
  let z_left = ln(z[k - 1])
  let z_centre = ln(z[k])
  let z_right = ln(z[k + 1])
  let f_peak = real(frequency[k]) + 2e6*0.5*(z_left - z_right)/(z_left - 2*z_centre + z_right)
  set sweep = $curplot
  setplot const
  let slope = ({$sweep}.f_peak - f_found)/dv
  destroy $sweep

  alterparam vtv = $&vtune_v
  reset

  * ----------------------------------------------------------------------------
  * tone-free run, vtune corrected at t_adjust and t_trim
  * ----------------------------------------------------------------------------
  * The LO is counted over the 30 cycles before t_adjust, and the running
  * LO over its small-signal resonance sets the new resonance target. The
  * resonance does not move linearly with vtune, so a second count at
  * t_trim corrects the rest.
  save v(t1) v(t2) v(rf_in)
  stop when time > $&t_adjust
  tran $&step $&t_stop 0 $&step
  let t_count = t_adjust - 13n
  let vtank = v(t1) - v(t2)
  meas tran t_lo trig vtank val=0 rise=1 td=$&t_count targ vtank val=0 rise=31 td=$&t_count
  set result = $curplot
  setplot const
  let f_count = 30/{$result}.t_lo
  let ratio = f_count/f_found
  let vtune_run = vtune_v + (f_target/ratio - f_found)/slope
  if vtune_run lt v_bottom
    let vtune_run = v_bottom
  end
  if vtune_run gt v_top
    let vtune_run = v_top
  end
  setplot $result
  alter @vtune_src[dc] = $&vtune_run
  delete all

  * second count, at t_trim, for what the first step left
  stop when time > $&t_trim
  resume
  let t_count = t_trim - 13n
  let vtank = v(t1) - v(t2)
  meas tran t_lo_trim trig vtank val=0 rise=1 td=$&t_count targ vtank val=0 rise=31 td=$&t_count
  setplot const
  let f_trim = 30/{$result}.t_lo_trim
  let vtune_trim = vtune_run + (f_target - f_trim)/(ratio*slope)
  if vtune_trim lt v_bottom
    let vtune_trim = v_bottom
  end
  if vtune_trim gt v_top
    let vtune_trim = v_top
  end
  setplot $result
  alter @vtune_src[dc] = $&vtune_trim
  delete all
  resume
  wrdata h2_{$edge}.dat v(t1) v(t2) v(rf_in)
  setplot const
  let f_target_$edge = f_target
  let vtune_search_$edge = vtune_v
  let f_resonance_$edge = f_found
  let f_count_$edge = f_count
  let f_trim_$edge = f_trim
  let vtune_$edge = vtune_trim
  print f_target_$edge >> h2_runs.txt
  print vtune_search_$edge >> h2_runs.txt
  print f_resonance_$edge >> h2_runs.txt
  print f_count_$edge >> h2_runs.txt
  print f_trim_$edge >> h2_runs.txt
  print vtune_$edge >> h2_runs.txt
  destroy $result
  let run = run + 1
end
.endc

.end
