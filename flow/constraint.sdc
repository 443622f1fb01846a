# ==============================================================================
# constraint.sdc   timing constraints of the wake-up sequencer
# ==============================================================================

current_design applmv_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 31.25 [get_ports clk]
set period [get_property [get_clocks clk] period]

set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# enable
# The source flip-flop may launch at the clock edge itself, so the hold
# check takes no delay from outside.
set_input_delay -max [expr {0.40 * $period}] -clock clk [get_ports enable]
set_input_delay -min 0.0                     -clock clk [get_ports enable]

# Status outputs
set outputs [get_ports {bias_en det_en pre ready timeout}]
set_output_delay -max [expr {0.40 * $period}] -clock clk $outputs
set_output_delay -min 0.0                     -clock clk $outputs

# osc_ok and rst_n
# Both change at any time against clk. They keep a one-period bound into
# the synchroniser and the reset pins and have no hold check.
set asynchronous [get_ports {osc_ok rst_n}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous
