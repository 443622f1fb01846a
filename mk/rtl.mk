# ==============================================================================
# rtl.mk   sequencer tests, d_cosim image and synthesised netlist
# ==============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    ?= build
PYTHON   ?= python3

# The kit directory is named here rather than through PDK, which the flow's
# environment sets for its own platform.
RTL_KIT  ?= $(PDK_ROOT)/ihp-sg13g2

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

RTL_CELLS       := $(RTL_KIT)/libs.ref/sg13g2_stdcell
RTL_CELL_MODELS := $(RTL_CELLS)/verilog
RTL_CELL_SPICE  := $(abspath $(RTL_CELLS)/spice/sg13g2_stdcell.spice)
RTL_LIBERTY     := $(RTL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

RTL_SOURCE      := rtl/applmv_seq.sv
RTL_OUT         := $(BUILD)/rtl
RTL_VVP         := $(RTL_OUT)/applmv_seq.vvp
RTL_SYN         := $(RTL_OUT)/applmv_seq_syn
RTL_SPICE       := $(RTL_OUT)/applmv_seq.spice

RTL_IVERILOG    := iverilog -g2012 -s applmv_seq \
                   -l $(RTL_CELL_MODELS)/sg13g2_stdcell.v -l $(RTL_CELL_MODELS)/sg13g2_udp.v

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: rtl rtl-test rtl-cosim rtl-synth

rtl: rtl-test rtl-cosim rtl-synth

rtl-test:
	tests/rtl/run_tests.sh $(RTL_CELL_MODELS) $(RTL_OUT)/tests $(RTL_SOURCE)

rtl-cosim: $(RTL_VVP)

rtl-synth: $(RTL_SPICE)

# ------------------------------------------------------------------------------
# Icarus image for d_cosim
# ------------------------------------------------------------------------------

# The kit models report each ifnone edge path as unsupported, so the log is
# kept and only a failed compile prints it.
$(RTL_VVP): $(RTL_SOURCE)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) -o $@ $< > $(RTL_OUT)/applmv_seq_vvp.log 2>&1 \
	  || { grep -v "sorry: ifnone" $(RTL_OUT)/applmv_seq_vvp.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Synthesis, gate-level test and transistor netlist
# ------------------------------------------------------------------------------

$(RTL_SPICE): $(RTL_SOURCE) scripts/synth_seq.tcl scripts/seq_spice.py tests/rtl/applmv_seq_tb.sv
	@mkdir -p $(@D)
	rm -f $@ $(RTL_SYN).v $(RTL_SYN).json
	TMPDIR=/tmp SEQ_RTL=$(RTL_SOURCE) SEQ_LIBERTY=$(RTL_LIBERTY) SEQ_OUT=$(RTL_SYN) \
	  yosys -q -l $(RTL_SYN).log -c scripts/synth_seq.tcl
	tests/rtl/run_tests.sh $(RTL_CELL_MODELS) $(RTL_OUT)/gate $(RTL_SYN).v GATE_LEVEL
	$(PYTHON) scripts/seq_spice.py $(RTL_SYN).json $(RTL_CELL_SPICE) $@ \
	  --top applmv_seq --single-sink clk \
	  --description "synthesised wake-up sequencer as kit cells"
