applmv core: free-running LO of lmv_core alone at both ends of the control range
* ==============================================================================
* core.sp   core band cover with lumped tank inductors and a bench bias
* ==============================================================================
* The core sits on its own tank inductors, the project's bias block and the
* IF filter as the drain load. The run starts from the receive operating
* point, a current step between the tank nodes starts the LO, and the last
* 100 cycles give its frequency, corrected by (w h)^2 / 12 for the mean
* trapezoidal step. trtol = 1000 lets the 18 ps maximum step set every step.
* On the revision-4 netlist, whose merged core lacked most of its gate
* fringe, it read 2271.0 and 2738.0 MHz at tt against 2269.7 and
* 2738.7 MHz at 5 ps (band cover 129.0 MHz against 130.3 MHz) in under a
* third of the time.

.include spice/inductor.spice
.include spice/bias.spice
.include spice/if_filter.spice

.param vtsel=0

* ------------------------------------------------------------------------------
* supplies and bench bias
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {0.1 + vtsel*(vdd - 0.2)}
Rtune      vtune_in vtune    1k
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)
Ven        en       0        {vdd}
Ven_b      en_b     0        0
Vpre_b     pre_b    0        {vdd}
Xbias      ibias en en_b g vgp nb_buf nb_det vdd 0 bias

* ------------------------------------------------------------------------------
* tank, input, tail and drain loads
* ------------------------------------------------------------------------------
Xlt1       vdd      t1       0  inductor  l=1.94n q=12.5 turns=3 width=21u diameter=243u
Xlt2       vdd      t2       0  inductor  l=1.94n q=12.5 turns=3 width=21u diameter=243u
Xls        s        0        0  inductor  l=1n    q=12.5 turns=2 width=29u diameter=247u
Xlg        rf_in    gin      0  inductor  l=9.3n  q=12.5 turns=5 width=10u diameter=302u
Cblk       gin      g        3p
Xltail     md       cs       0  inductor  l=3n    q=12.5 turns=3 width=17u diameter=276u
XCtail     md       cs       cap_cmim  w=14.9u  l=14.9u
Xltrap     md       ntrap    0  inductor  l=7n    q=12.5 turns=4 width=12u diameter=321u
XCtrap     ntrap    0        cap_cmim  w=7.05u  l=7.05u
Rrf        rf_in    0        50
Xfilter    d1 d2 f1 f2 0 if_filter
Cf1        f1       0        50f
Cf2        f2       0        50f

Xdut d1 d2 t1 t2 p1 p2 vtune vgp pre_b g s cs md vdd 0 lmv_core

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
Ikick      t1       t2       pwl(0 0 2n 0 4n 80u)

.options method=trap reltol=1e-4 trtol=1000

.control
let f_mhz = vector(2)
let run = 0
foreach sel 0 1
  alterparam vtsel = $sel
  reset
  tran 18p 300n 0 18p
  let vtank = v(t1) - v(t2)
  meas tran t_window trig vtank val=0 rise=1 td=250n targ vtank val=0 rise=101 td=250n
  meas tran t_first when vtank=0 rise=1 td=250n
  let in_window = (time ge t_first) and (time le t_first + t_window)
  let points = mean(in_window)*length(in_window)
  let step = t_window/points
  let f_raw = 100/t_window
  set result = $curplot
  setplot const
  let f_mhz[run] = {$result}.f_raw*(1 + (2*pi*{$result}.f_raw*{$result}.step)^2/12)/1e6
  let run = run + 1
end

let f_low_mhz = f_mhz[0]
let f_high_mhz = f_mhz[1]
let cover_low = 2400 - f_low_mhz
let cover_high = f_high_mhz - 2483.5
let band_cover_mhz = (cover_low + cover_high - abs(cover_low - cover_high))/2
print f_low_mhz
print f_high_mhz
print band_cover_mhz
.endc

.end
