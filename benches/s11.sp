applmv input match: S11 across the band in both frozen switching states
* ==============================================================================
* s11.sp   S11 from 2.400 to 2.4835 GHz, worse of the two states
* ==============================================================================
* The run first searches vtune, with the feeds open, for a small-signal tank
* resonance at 2.413 GHz. The running LO sits 1.2 % to 1.6 % above it, so near
* the band centre. The gate's LO amplitude is read from a 100 ns start there.
* Each frozen state then holds the pair gates at vgp plus and minus that
* amplitude, at DC and at RF as an LO driver would, and the tank taps at vdd
* through 1 uH feeds that are open at RF. One pair device carries the stage
* current and the other is off.

.include spice/applmv_front.spice

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd      0        {vdd}
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {vdd/2}
Rtune      vtune_in vtune    1k
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* port, controls and loads
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 0
Rrf        rf_src   rf_in    50
Ven        bias_en  0        {vdd}
Vdet       det_en   0        {vdd}
Vpre       pre      0        0
Vclk       clk_det  0        0
Cosc_ok    osc_ok   0        3f
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

* ------------------------------------------------------------------------------
* tank impedance probe and start-up kick
* ------------------------------------------------------------------------------
* The kick is three sigma of the pair offset as a current step.
Itank      t1       t2       dc 0 ac 1
Ioffset    t1       t2       pwl(0 0 20n 80u)

* ------------------------------------------------------------------------------
* frozen-state feeds
* ------------------------------------------------------------------------------
* The series resistors open the feeds (1 Tohm) for the search, the receive
* operating point and the amplitude run, and close them (1 mohm) for the
* frozen states. A closed tap feed takes the whole drain current of its side,
* because the tank inductor from vdd has 2.4 ohm of loss, so each 0 V source
* reads a pair device. The gate feeds have no choke: a gate left free at RF
* follows the opposite tank node through Cg, and the on device then rings
* the tank, which the running receiver does not.
Vtap1      vdd      tap1     0
Rtap1      tap1     tapl1    1e12
Ltap1      tapl1    t1       1u
Vtap2      vdd      tap2     0
Rtap2      tap2     tapl2    1e12
Ltap2      tapl2    t2       1u
Vgate1     gate1    0        {vdd}
Rgate1     gate1    p1       1e12
Vgate2     gate2    0        {vdd}
Rgate2     gate2    p2       1e12

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs
+ applmv_front

.options method=trap trtol=1000

.control
* ------------------------------------------------------------------------------
* vtune search, receive state
* ------------------------------------------------------------------------------
* Regula falsi with the Illinois step on the resonance less 2.413 GHz, from
* both ends of the control range, at most 8 operating points
op
set result = $curplot
setplot const
let target = 2.413e9
let vtune_low = 0.1
let vtune_high = {$result}.v(vbench) - 0.1
let miss_low = 0
let miss_high = 0
let side = 0
let steps = 0
let found = 0
let best_vtune = vtune_low
let best_miss = 1e12
while steps < 8 & found = 0
  if steps = 0
    let vtune_try = vtune_low
  else
    if steps = 1
      let vtune_try = vtune_high
    else
      let vtune_try = vtune_low - miss_low*(vtune_high - vtune_low)/(miss_high - miss_low)
    end
  end
  alter @vtune_src[dc] = vtune_try
  op
  ac lin 361 1.6e9 3.4e9
  let tank_z = mag(v(t1) - v(t2))
  let tank_slope = deriv(tank_z)
  meas ac f_search when tank_slope=0 fall=1
  set result = $curplot
  setplot const
  let miss = {$result}.f_search - target
  destroy $result
  if abs(miss) < abs(best_miss)
    let best_vtune = vtune_try
    let best_miss = miss
  end
  if steps = 0
    let miss_low = miss
    if miss >= 0
      let found = 1
    end
  end
  if steps = 1
    let miss_high = miss
    if miss <= 0
      let found = 1
    end
  end
  if steps > 1
    if abs(miss) < 0.2e6
      let found = 1
    end
    if miss < 0
      let vtune_low = vtune_try
      let miss_low = miss
      if side < 0
        let miss_high = miss_high/2
      end
      let side = -1
    else
      let vtune_high = vtune_try
      let miss_high = miss
      if side > 0
        let miss_low = miss_low/2
      end
      let side = 1
    end
  end
  let steps = steps + 1
end
let vtune_v = best_vtune
let f_tank_ghz = (best_miss + target)/1e9
print vtune_v
print f_tank_ghz

* ------------------------------------------------------------------------------
* receive operating point at that vtune
* ------------------------------------------------------------------------------
alter @vtune_src[dc] = best_vtune
op
set result = $curplot
setplot const
let vgp = {$result}.v(xdut.vgp)

* ------------------------------------------------------------------------------
* gate LO amplitude
* ------------------------------------------------------------------------------
* The LO is full within 20 ns of the kick and settles to 0.5 % by 80 ns.
* A quarter of the peak-to-peak swing of v(p1) - v(p2) is each gate's amplitude.
tran 10p 100n 0 10p
let gate_swing = v(p1) - v(p2)
meas tran swing_high max gate_swing from=80n to=100n
meas tran swing_low min gate_swing from=80n to=100n
set result = $curplot
setplot const
let gate_amplitude_v = ({$result}.swing_high - {$result}.swing_low)/4
destroy $result
print gate_amplitude_v

* ------------------------------------------------------------------------------
* frozen states
* ------------------------------------------------------------------------------
* State 1 turns M1 on (gate p1 high), state 2 turns M2 on.
alter @itank[acmag] = 0
alter @vrf[acmag] = 1
alter rtap1 = 1e-3
alter rtap2 = 1e-3
alter rgate1 = 1e-3
alter rgate2 = 1e-3
let s11_state = vector(2)
let on_share = vector(2)
let on_current = vector(2)
let run = 0
foreach sign 1 -1
  let hold_high = vgp + gate_amplitude_v*$sign
  let hold_low = vgp - gate_amplitude_v*$sign
  alter @vgate1[dc] = hold_high
  alter @vgate2[dc] = hold_low
  op
  set result = $curplot
  setplot const
  if $sign > 0
    let i_on = {$result}.i(vtap1)
    let i_off = {$result}.i(vtap2)
  else
    let i_on = {$result}.i(vtap2)
    let i_off = {$result}.i(vtap1)
  end
  let on_current[run] = i_on
  let on_share[run] = i_on/(i_on + i_off)
  ac lin 18 2.400e9 2.4835e9
  let zin = v(rf_in)/(-i(vrf))
  let gamma = (zin - 50)/(zin + 50)
  let s11_worst = vecmax(db(gamma))
  let s11_db = db(gamma)
  set wr_singlescale
  set wr_vecnames
  if $sign > 0
    wrdata s11_state1.dat s11_db
  else
    wrdata s11_state2.dat s11_db
  end
  set result = $curplot
  setplot const
  let s11_state[run] = {$result}.s11_worst
  let run = run + 1
end

let i_on_1_ma = on_current[0]*1e3
let i_on_2_ma = on_current[1]*1e3
let on_share_1 = on_share[0]
let on_share_2 = on_share[1]
let s11_1_db = s11_state[0]
let s11_2_db = s11_state[1]
print i_on_1_ma
print i_on_2_ma
print on_share_1
print on_share_2
print s11_1_db
print s11_2_db

* A state whose on device carries under nine tenths of the pair current is
* not frozen, and the S11 of such a run means nothing.
if on_share_1 < 0.9 | on_share_2 < 0.9
  echo Error: a frozen state does not switch the pair
  quit 1
end

let s11_db = (s11_state[0] + s11_state[1] + abs(s11_state[0] - s11_state[1]))/2
print s11_db
.endc

.end
