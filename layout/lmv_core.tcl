# ==============================================================================
# lmv_core.tcl   Magic build of the LNA-mixer-VCO core
# ==============================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lmv_core.tcl
# Side 1 (t1, d1, p2) lies left of x = 0 and side 2 (t2, d2, p1) right of it.
# Every coordinate is in um.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc unit {name device params} {
  load $name
  # The rppd generator ends with an empty box stack after it has drawn.
  catch {sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]}
  units microns
  save $name
}

proc place {cell x y} {
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
}

proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
  set half [expr {$width / 2.0}]
  rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias from metal `low` up to metal `high` on one square, with metal pads
# that meet the via enclosures (TopMetal1 needs 0.42 um around TopVia1)
proc stack {x y low high {size 0.6}} {
  set half [expr {$size / 2.0}]
  for {set level $low} {$level < $high} {incr level} {
    set cut $half
    if {$level == 5} {set cut [expr {max($half, 0.45)}]}
    rect v$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
  }
  for {set level $low} {$level <= $high} {incr level} {
    set pad [expr {$half + 0.06}]
    if {$level == 5 && $high == 6} {set pad [expr {max($pad, 0.55)}]}
    if {$level == 6} {set pad [expr {max($half, 0.45) + 0.45}]}
    rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
  }
}

proc pin {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  select area label
  port make
}

# mirror about the core's vertical axis
proc both {script} {
  foreach side {-1 1} {
    uplevel 1 [list set side $side]
    uplevel 1 $script
  }
}

# ------------------------------------------------------------------------------
# Device units
# ------------------------------------------------------------------------------
set nmos_pair [dict create w 2 l 0.13 conn_gates 1 topc 0 botc 1 guard 0 viagate 0 \
                 viadrn +40 viasrc -40 doports 0]
unit pair_unit  sg13_lv_nmos [dict merge $nmos_pair [dict create nf 24]]
unit mcs_unit   sg13_lv_nmos [dict merge $nmos_pair [dict create nf 36]]
unit dummy_unit sg13_lv_nmos [dict create w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1 \
                                guard 0 viagate 0 doports 0]
# The PMOS units get their own well taps below: the generator's guard ring
# sits too close for the pSD enclosure of the gate (pSD.i).
unit var_unit   sg13_lv_pmos [dict create w 2 l 0.5 nf 30 conn_gates 1 topc 1 botc 0 \
                                guard 0 viagate 100 viasrc 0 viadrn 0 doports 0]
unit switch_unit sg13_lv_pmos [dict create w 1 l 0.13 nf 1 topc 1 botc 0 guard 0 doports 0]
unit rl_unit    rppd [dict create w 2 l 3.5 bar 0 guard 0 doports 0]
unit rg_unit    rppd [dict create w 0.5 l 72.5 bar 0 guard 0 doports 0]
unit cg_unit    cap_cmim [dict create w 29 l 29 nx 2 ny 2 doports 0]
unit cc_unit    cap_cmim [dict create w 18 l 18 nx 2 ny 2 doports 0]
unit ct_unit    cap_cmim [dict create w 24 l 24 doports 0]
unit cex_unit   cap_cmim [dict create w 9 l 9 doports 0]

load lmv_core

# ------------------------------------------------------------------------------
# Pair, common centroid: dummy A B B A dummy
# ------------------------------------------------------------------------------
# A units are M1 (d1, gate p1), B units M2 (d2, gate p2). Each unit has 24
# fingers at a 0.51 um pitch, sources at the even contacts.
set pair_half 6.2
foreach {x drain_bus gate_bus} {-20.31 4.0 -4.0   -6.77 6.0 -6.0   6.77 6.0 -6.0   20.31 4.0 -4.0} {
  place pair_unit $x 0
  rect m2 [expr {$x - $pair_half}] 0.45 [expr {$x + $pair_half}] 1.03
  rect m1 [expr {$x - $pair_half}] -1.205 [expr {$x + $pair_half}] -1.045
  stack $x 0.76 2 3 0.4
  vwire m3 $x 0.56 $drain_bus
  stack $x $drain_bus 3 4
  vwire m1 $x -2.45 -1.1
  stack $x -2.2 1 3 0.5
  vwire m3 $x $gate_bus -2.2
  stack $x $gate_bus 3 4
}

# common-source strap over every pair source
rect m2 -26.6 -0.775 26.6 -0.40

# dummies, every terminal on vss
both {
  set x [expr {$side * 27.67}]
  place dummy_unit $x 0
  rect m1 [expr {$x - 0.62}] -1.25 [expr {$x + 0.62}] 1.05
  vwire m1 $x 1.0 2.1
}

# drain and gate buses
hwire m4  4.0 -81.0  20.8 0.8
hwire m4  6.0  -7.2  81.0 0.8
hwire m4 -4.0 -20.8  40.4 0.8
hwire m4 -6.0 -40.4   7.2 0.8

# ------------------------------------------------------------------------------
# Transconductor Mcs and Cex
# ------------------------------------------------------------------------------
set mcs_half 9.25
both {
  place mcs_unit [expr {$side * 9.8}] -12
}
rect m2 -19.1 -11.55 19.1 -10.95
rect m2 -19.1 -12.86 19.1 -12.32
rect m1 -19.1 -13.205 19.1 -13.045

# drains to a strap of their own, md, which the tail filter joins to cs
foreach x {-14.0 -2.0 2.0 14.0} {
  stack $x -11.24 2 3 0.4
  vwire m3 $x -11.24 -8.0
  stack $x -8.0 3 4 0.6
}
hwire m4 -8.0 -14.4 14.4 0.8

# gate bus g
both {
  set x [expr {$side * 9.8}]
  vwire m1 $x -14.55 -13.1
  stack $x -14.3 1 2 0.4
}
hwire m2 -14.3 -19.1 19.1 0.5

# source bus s
foreach x {-17.0 -1.0 1.0 17.0} {
  stack $x -12.59 2 3 0.4
  vwire m3 $x -17.0 -12.59
}
hwire m3 -17.0 -19.1 19.1 0.8

# Cex: top plate on g, bottom plate on s
place cex_unit 0 -28
vwire m5 -3.0 -25.0 -17.0 1.0
stack -3.0 -17.0 3 5 0.6
vwire m6 3.0 -28.0 -13.5 1.8
stack 3.0 -14.3 2 6 0.9

# ------------------------------------------------------------------------------
# Substrate taps and vss
# ------------------------------------------------------------------------------
foreach y {2.05 -8.75 -19.25} {
  rect ptap  -30.9 [expr {$y - 0.35}] 30.9 [expr {$y + 0.35}]
  rect ptapc -30.7 [expr {$y - 0.2}]  30.7 [expr {$y + 0.2}]
  both {
    stack [expr {$side * 30.5}] $y 1 5 0.5
  }
}
both {
  vwire m5 [expr {$side * 30.5}] -132.5 2.4 1.0
  stack [expr {$side * 30.5}] -132.0 4 5 0.6
}
hwire m4 -132.0 -83.0 83.0 1.0

# ------------------------------------------------------------------------------
# Tank sides, mirrored about x = 0
# ------------------------------------------------------------------------------
# The right side carries t2, d2 and the gate p1 that t2 drives through Cg1,
# the left side t1, d1 and p2.
both {
  if {$side > 0} {set drain_bus 6.0; set gate_bus -4.0} else {set drain_bus 4.0; set gate_bus -6.0}
  proc at {x} [list expr "\$x * $side"]

  # tank spine on TopMetal1
  vwire m6 [at 141.5] -82.0 57.0 2.2

  # RL: top terminal on the tank, bottom on the drain bus
  place rl_unit [at 42.0] 12.0
  stack [at 42.0] 14.03 2 3 0.4
  vwire m3 [at 42.0] 14.03 55.5
  hwire m3 55.5 [at 42.0] [at 141.5] 0.5
  stack [at 141.5] 55.5 3 6 0.9
  stack [at 42.0] 9.97 2 4 0.4
  vwire m4 [at 42.0] $drain_bus 9.97
  stack [at 42.0] 9.97 2 4 0.4

  # Ccpl: top plates on the tank, bottom plates on the drain bus
  place cc_unit [at 107.0] 12.0
  hwire m6 12.0 [at 96.28] [at 142.5] 2.2
  hwire m5 12.0 [at 88.0] [at 81.3] 1.0
  foreach x {97.1 116.9} {
    rect m5 [at [expr {$x - 0.5}]] -8.5 [at [expr {$x + 0.5}]] -7.6
  }
  rect m5 [at 96.6] -9.0 [at 117.4] -8.5
  stack [at 81.3] 12.0 4 5 0.8
  vwire m4 [at 81.3] $drain_bus 12.4 0.8

  # Ct: top plate on the tank, bottom plate on vss
  place ct_unit [at 107.0] -30.0
  hwire m6 -30.0 [at 107.0] [at 142.5] 2.0
  hwire m5 -30.0 [at 95.4] [at 82.0] 1.0
  stack [at 82.0] -30.0 4 5 0.8
  vwire m4 [at 82.0] -132.5 -29.6 0.8

  # varactors: gates on the tank, sources, drains and well on vtune
  rect nwell [at 92.4] 33.4 [at 121.6] 53.3
  foreach y {36.5 41.5 46.5 51.5} {
    place var_unit [at 107.0] $y
    hwire m1 [expr {$y - 0.3}] [at 93.0] [at 120.6] 0.4
    hwire m2 [expr {$y + 1.145}] [at 119.0] [at 124.3] 0.25
    stack [at 124.0] [expr {$y + 1.145}] 2 3 0.4
  }
  foreach y {34.2 38.9 43.9 48.9} {
    rect ntap  [at 93.0] [expr {$y - 0.35}] [at 120.6] [expr {$y + 0.35}]
    rect ntapc [at 93.2] [expr {$y - 0.2}]  [at 120.4] [expr {$y + 0.2}]
  }
  vwire m3 [at 124.0] 37.4 55.5
  vwire m1 [at 93.2] 33.8 58.3 0.4
  stack [at 93.2] 58.0 1 4 0.5

  # Cg: top plates on the gate, bottom plates on the opposite tank node
  place cg_unit [at 107.0] -80.0
  hwire m5 -80.0 [at 137.0] [at 142.0] 1.0
  foreach x {91.6 122.4} {
    rect m5 [at [expr {$x - 0.5}]] -111.5 [at [expr {$x + 0.5}]] -110.6
  }
  rect m5 [at 91.1] -112.0 [at 122.9] -111.5
  stack [at 141.5] -80.0 5 6 0.9

  # precharge switch: drain on the gate, source on vgp, gate on pre_b
  place switch_unit [at 42.0] -20.0
  vwire m2 [at 41.745] -23.6 -20.3 0.2
  hwire m2 -23.5 [at 40.0] [at 41.845] 0.2
  stack [at 40.0] -23.5 2 4 0.5
  vwire m2 [at 42.255] -25.1 -20.3 0.2
  hwire m2 -25.0 [at 42.155] [at 44.0] 0.2
  stack [at 44.0] -25.0 2 3 0.4
  vwire m3 [at 44.0] -120.0 -25.0
  stack [at 44.0] -120.0 3 4 0.6
  vwire m2 [at 42.0] -19.3 -17.4 0.2
  hwire m2 -17.5 [at 42.0] [at 45.5] 0.2
  stack [at 45.5] -17.5 2 3 0.4
  vwire m3 [at 45.5] -124.0 -17.5
  stack [at 45.5] -124.0 3 4 0.6
  rect nwell [at 40.3] -23.0 [at 48.0] -18.4
  rect ntap  [at 46.4] -22.6 [at 47.6] -19.4
  rect ntapc [at 46.6] -22.4 [at 47.4] -19.6
  stack [at 47.0] -21.0 1 3 0.5
  vwire m3 [at 47.0] -128.0 -21.0
  stack [at 47.0] -128.0 3 4 0.6

  # gate feed from the pair's gate bus
  vwire m4 [at 40.0] -47.5 $gate_bus 0.8
  hwire m4 $gate_bus [at 40.4] [at 20.0] 0.8

  # Rg: eight rppd bars in series, gate end at the first bar's top
  set top -43.47
  set bottom -116.53
  for {set bar 0} {$bar < 8} {incr bar} {
    set x [expr {50.0 + 2.0 * $bar}]
    place rg_unit [at $x] -80.0
    if {$bar % 2 == 0 && $bar < 7} {hwire m2 $bottom [at $x] [at [expr {$x + 2.0}]] 0.4}
    if {$bar % 2 == 1 && $bar < 7} {hwire m2 $top [at $x] [at [expr {$x + 2.0}]] 0.4}
  }
  hwire m2 $top [at 40.0] [at 50.0] 0.4
  stack [at 40.0] $top 2 4 0.5
  stack [at 64.0] $top 2 3 0.4
  vwire m3 [at 64.0] -120.0 $top
  stack [at 64.0] -120.0 3 4 0.6

  # gate to the top plates of Cg
  stack [at 40.0] -47.0 4 6 0.9
  hwire m6 -47.0 [at 39.1] [at 123.22] 1.8
  rect m6 [at 90.78] -49.5 [at 92.42] -46.1
  rect m6 [at 121.58] -49.5 [at 123.22] -46.1
}

# ------------------------------------------------------------------------------
# Bias and control lines
# ------------------------------------------------------------------------------
hwire m4  58.0  -93.5  93.5 1.0
hwire m4 -120.0 -72.5  72.5 1.0
hwire m4 -124.0 -72.5  72.5 1.0
hwire m4 -128.0 -72.5  72.5 1.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin t1    m6 -141.5   0.0
pin t2    m6  141.5   0.0
pin d1    m4  -60.0   4.0
pin d2    m4   60.0   6.0
pin p1    m4   30.0  -4.0
pin p2    m4  -30.0  -6.0
pin vtune m4    0.0  58.0
pin vgp   m4    0.0 -120.0
pin pre_b m4    0.0 -124.0
pin g     m2  -18.0 -14.3
pin s     m3  -18.0 -17.0
pin vdd   m4    0.0 -128.0
pin vss   m4    0.0 -132.0
pin cs    m2  -18.0   -0.6
pin md    m4  -10.0   -8.0

save lmv_core
gds write lmv_core
quit -noprompt
