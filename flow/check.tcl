# ==============================================================================
# check.tcl   clock gates, slack and route count of the routed sequencer
# ==============================================================================

proc fail {message} {
  puts stderr "check: $message"
  exit 1
}

foreach name {RESULTS_DIR CORNERS SDC_FILE RCX_RULES FLOW_FIGURES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}

# ------------------------------------------------------------------------------
# Routed database
# ------------------------------------------------------------------------------

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# ------------------------------------------------------------------------------
# Clock gates
# ------------------------------------------------------------------------------

set gates {}
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getName] eq "sg13g2_lgcp_1"} {
    lappend gates [$instance getName]
  }
}
if {[lsort $gates] ne {u_clock_gate u_detector_gate}} {
  fail "clock gates are \[$gates\], not u_clock_gate and u_detector_gate"
}

set port [$block findBTerm clk]
if {$port eq "NULL"} {
  fail "no clk port"
}
set net   [$port getNet]
set sinks {}
foreach pin [$net getITerms] {
  lappend sinks "[[$pin getInst] getName]/[[$pin getMTerm] getName]"
}
if {$sinks ne {u_clock_gate/CLK} || [llength [$net getBTerms]] != 1} {
  fail "clk reaches \[$sinks\], not u_clock_gate/CLK alone"
}

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

# The detailed router leaves its last violations as markers in the database
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  fail "no detailed-route markers in the database"
}
set violations [$markers getMarkerCount]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef [file dirname $::env(FLOW_FIGURES)]/routed.spef
write_spef $spef
read_spef $spef

set setup 1e30
set hold  1e30
foreach corner $::env(CORNERS) {
  set corner_setup [worst_slack -corner $corner -max]
  set corner_hold  [worst_slack -corner $corner -min]
  puts [format "%-5s setup %8.3f ns  hold %8.3f ns" $corner $corner_setup $corner_hold]
  set setup [expr {min($setup, $corner_setup)}]
  set hold  [expr {min($hold, $corner_hold)}]
}

# An unconstrained design reports an infinite slack
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
  fail "no constrained path (setup $setup, hold $hold)"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set file [open $::env(FLOW_FIGURES) w]
puts $file [format "setup_slack_ns = %.3f" $setup]
puts $file [format "hold_slack_ns = %.3f" $hold]
puts $file [format "route_violations = %d" $violations]
close $file
