applmv receive: conversion gain, IF, supply current and LO leakage
* ==============================================================================
* rx.sp   receive bench, -50 dBm at LO + 2 MHz
* ==============================================================================
* The LO is counted over the last 100 cycles before 700 ns, once the bias
* and the LO amplitude have settled, then the run stops, the tone is
* switched on at LO + 2 MHz and the run resumes. applmv_meas.rx reads the IF
* by FFT of if_p - if_n from 0.8 us to 2.8 us, after the IF path has
* settled on the tone. Trapezoidal integration with a
* 5 ps maximum step lowers an LC frequency by about (w h)^2 / 12, 0.04 %,
* nearly alike with and without the tone, so the tone lands 2 MHz from the
* simulated LO. Gear at 10 ps shifted the LO by 0.1 % once the tone was on.

.include spice/applmv_front.spice

.param enl=0 ksigma=0

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
* 0.35 V puts the LO near 2.44 GHz at tt
Vtune_src  vtune_in 0        0.35
Rtune      vtune_in vtune    1k
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* RF source, 50 ohm, EMF twice the matched pin amplitude
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1 sin(0 0 2.4e9 700n)
Rrf        rf_src   rf_in    50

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
* ADC load
* ------------------------------------------------------------------------------
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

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
reset

* LO counted over the last 100 cycles before 700 ns
stop when time > 700n
tran 5p 2800n 0 5p
let vtank = v(t1) - v(t2)
meas tran t_lo trig vtank val=0 rise=1 td=640n targ vtank val=0 rise=101 td=640n
let f_rf = 100/t_lo + 2e6
print f_rf > rx_tone.txt
wrdata rx_lo.dat v(t1) v(t2) v(rf_in)

* tone from 700 ns, 1.0 mV at a matched pin
alter @vrf[sin] = [ 0 2m $&f_rf 700n ]
delete all
resume
meas tran vmax_t1 max v(t1)
meas tran vmax_t2 max v(t2)
let vmax_v = (vmax_t1 + vmax_t2 + abs(vmax_t1 - vmax_t2))/2
wrdata rx.dat v(if_p) v(if_n) v(rf_in) i(vdd_src)
setplot const
let kick_ua = kick*1e6
print kick_ua
setplot tran1
print vmax_v
.endc

.end
