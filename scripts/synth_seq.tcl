# ==============================================================================
# synth_seq.tcl   Yosys synthesis of the wake-up sequencer to kit cells
# ==============================================================================

yosys -import

foreach name {SEQ_RTL SEQ_LIBERTY SEQ_OUT} {
  if {![info exists ::env($name)]} {
    error "synth_seq: $name is not set"
  }
}
set rtl     $::env(SEQ_RTL)
set liberty $::env(SEQ_LIBERTY)
set out     $::env(SEQ_OUT)

# Kit cells as black boxes
# The two sg13g2_lgcp_1 are instantiated by hand. The Liberty marks the cell
# dont_use, so the mappers below never add another one.
read_liberty -lib $liberty

read_slang $rtl --top applmv_seq
hierarchy -check -top applmv_seq

# Generic synthesis
synth -top applmv_seq -flatten

# Technology mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Checks
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr $out.v
write_json $out.json
