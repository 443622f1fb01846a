applmv input match: S11 across the band in both frozen switching states
* ==============================================================================
* s11.sp   S11 from 2.400 to 2.4835 GHz, worse of the two states
* ==============================================================================
* Each state holds the tank taps 0.25 V above and below vdd, the LO peak,
* through 1 uH feeds that are open at RF, so one pair device carries the
* tail current and the other is off.

.include spice/applmv_front.spice

.param state=1

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd      0        {vdd}
Vbench     vbench   0        {vdd}
* 0.35 V puts the LO near 2.44 GHz at tt, as in rx
Vtune_src  vtune_in 0        0.35
Rtune      vtune_in vtune    1k
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* frozen state
* ------------------------------------------------------------------------------
Vhold1     hold1    0        {vdd + 0.25*state}
Vhold2     hold2    0        {vdd - 0.25*state}
Lfeed1     hold1    t1       1u
Lfeed2     hold2    t2       1u

* ------------------------------------------------------------------------------
* port, controls and loads
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1
Rrf        rf_src   rf_in    50
Ven        bias_en  0        {vdd}
Vdet       det_en   0        {vdd}
Vclk       clk_det  0        0
Cosc_ok    osc_ok   0        3f
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en clk_det osc_ok t1 t2 applmv_front

.control
let s11_state = vector(2)
let run = 0
foreach sel 1 -1
  alterparam state = $sel
  reset
  ac lin 18 2.400e9 2.4835e9
  let zin = v(rf_in)/(-i(vrf))
  let gamma = (zin - 50)/(zin + 50)
  let s11_worst = vecmax(db(gamma))
  set result = $curplot
  setplot const
  let s11_state[run] = {$result}.s11_worst
  let run = run + 1
end
let s11_db = (s11_state[0] + s11_state[1] + abs(s11_state[0] - s11_state[1]))/2
print s11_db
.endc

.end
