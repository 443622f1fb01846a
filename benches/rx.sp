applmv receive: conversion gain, IF, supply current and LO leakage
* ==============================================================================
* rx.sp   receive bench, -50 dBm at LO + 2 MHz
* ==============================================================================
* vtune is first set where the small-signal tank resonance lies at 2.413 GHz.
* The running LO sits 1.2 % (ss_cold) to 1.6 % (ff_hot) above that
* resonance, so the resonance is placed 1.2 % below the band centre, 2.442 GHz.
* The run starts in the receive state, where the LO settles within 150 ns.
* It counts the LO over the 100 cycles before 200 ns, stops, switches the
* tone on at LO + 2 MHz and resumes. applmv_meas.rx reads the IF by FFT of
* if_p - if_n from 0.5 us to 2.5 us.
* Trapezoidal integration lowers an LC frequency by about (w h)^2 / 12. With
* trtol = 1000 the 25 ps maximum step sets every step, so that shift, 1.2 %,
* is the same with and without the tone, and the tone lands 2 MHz from the
* simulated LO. Steps of 12, 14, 16 and 20 ps gave the gain within 0.01 dB.
* On the revision-4 netlist, whose merged core lacked most of its gate
* fringe, 25 ps read it 0.03 dB and 0.05 dB below 20 ps at tt and ss_cold
* (22.43 against 22.47 dB, 20.70 against 20.75 dB), S11 at the tone within
* 0.06 dB and the IF within 6 kHz, in four fifths of the time. reltol = 1e-3 let the
* LO drift by 25 to 30 ppm over the tone run, against under 10 ppm at 1e-4.

.include spice/applmv_front.spice
.include benches/tank_noise.spice

.param noise_density=0 vtv=0.35
.param f_resonance=2.413g
* tone power at a matched pin, dBm
.param p_tone_dbm=-50
.csparam p_tone={p_tone_dbm}
.param t_tone=200n
.csparam t_tone={t_tone}
.csparam t_stop=2.502u
.csparam vsupply={vdd}
.csparam target={f_resonance}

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
* RF source, 50 ohm, EMF twice the matched pin amplitude
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1 sin(0 0 2.4e9 {t_tone})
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
* osc_ok drives one flip-flop input
Cosc_ok    osc_ok   0        3f

* ------------------------------------------------------------------------------
* ADC load
* ------------------------------------------------------------------------------
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

* ------------------------------------------------------------------------------
* start-up kick and tank probe
* ------------------------------------------------------------------------------
* A differential current of gm times three sigma of the pair offset
* (10 mS x 8 mV), and a multisine of the tank noise density from .noise that
* stands in for the silent devices.
Ioffset    t1       t2       pwl(0 0 20n 0 40n 80u)
Xnoise     t1       t2       tank_noise density={noise_density}
Iprobe     t1       t2       dc 0 ac 0

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs applmv_front

.options method=trap reltol=1e-4 trtol=1000

.control
set wr_singlescale
set wr_vecnames
define larger(a, b) (a + b + abs(a - b))/2

* ------------------------------------------------------------------------------
* vtune search
* ------------------------------------------------------------------------------
* False position on the peak of the tank impedance, a 1 A current between t1
* and t2, over 0.1 V to vdd - 0.1 V. The peak is interpolated on a 2 MHz grid.
* The Illinois step halves the kept end's error when one end stays twice.
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
let v_low = 0.1
let v_high = vsupply - 0.1
let e_low = 0
let e_high = 0
let side = 0
let v_try = v_low
let vtune_v = v_low
let search = 0
let found = 0
while search lt 8 and found eq 0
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
  let error = {$sweep}.f_peak - target
  destroy $sweep
  let vtune_v = v_try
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
alterparam vtv = $&vtune_v

* ------------------------------------------------------------------------------
* kick sized from .noise at the receive operating point
* ------------------------------------------------------------------------------
alter @vtune_src[dc] = $&vtune_v
alter @vrf[acmag] = 1
alter @iprobe[acmag] = 0
noise v(t1,t2) vrf lin 1 2.4e9 2.4e9
setplot const
let vn_tank = noise1.onoise_spectrum
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 2.4e9 2.4e9
let z = mag(v(t1) - v(t2))
set sweep = $curplot
setplot const
let z_tank = {$sweep}.z
let kick = vn_tank/z_tank
alterparam noise_density = $&kick

* ------------------------------------------------------------------------------
* tone-free run, LO counted over 100 cycles before the tone
* ------------------------------------------------------------------------------
save v(t1) v(t2) v(p1) v(p2) v(vtune) v(vdd) v(xdut.d1) v(xdut.d2)
+    v(cs) v(xdut.vgp) v(xdut.pre_b) v(if_p) v(if_n) v(rf_in) i(vdd_src)
let t_count = t_tone - 45n
stop when time > $&t_tone
tran 25p $&t_stop 0 25p
let vtank = v(t1) - v(t2)
meas tran t_lo trig vtank val=0 rise=1 td=$&t_count targ vtank val=0 rise=101 td=$&t_count
let f_nominal = 100/t_lo + 2e6
wrdata rx_lo.dat v(t1) v(t2) v(rf_in)

* ------------------------------------------------------------------------------
* tone, 1.0 mV at a matched pin at -50 dBm
* ------------------------------------------------------------------------------
* The tone goes to the source as a vector, because a $& substitution keeps
* six digits and put it kHz off. The script reads the source back.
* The EMF is twice the matched pin amplitude.
let tone = vector(4)
let tone[1] = 2*sqrt(2*50*1e-3*10^(p_tone/10))
let tone[2] = f_nominal
let tone[3] = t_tone
alter @vrf[sin] = tone
let applied = @vrf[sin]
let f_rf = applied[2]
let a_emf = applied[1]
let t_tone = applied[3]
print f_nominal > rx_tone.txt
print f_rf >> rx_tone.txt
print t_tone >> rx_tone.txt
print a_emf >> rx_tone.txt
delete all
resume
wrdata rx.dat v(if_p) v(if_n) v(rf_in) i(vdd_src)

* LO over the last 100 cycles of the tone run against the count
let vtank = v(t1) - v(t2)
meas tran t_lo_tone trig vtank val=0 rise=1 td=2.44u targ vtank val=0 rise=101 td=2.44u
let lo_shift_ppm = (t_lo/t_lo_tone - 1)*1e6
print lo_shift_ppm

* every terminal pair of each device on the tank and the pair gates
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
let vmax_varactor_v = vecmax(varactor)
let vmax_pair_v = vecmax(pair)
let vmax_precharge_v = vecmax(precharge)
let vmax_v = larger(larger(vmax_varactor_v, vmax_pair_v), vmax_precharge_v)
print vmax_v
print vmax_varactor_v
print vmax_pair_v
print vmax_precharge_v

setplot const
* kick as the RMS current of the 56 tones
let kick_ua = kick*sqrt(1.12e9)*1e6
print kick_ua
print vtune_v
.endc

.end
