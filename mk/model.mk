# ==============================================================================
# model.mk   records made with the real-number model
# ==============================================================================

BUILD        ?= build
PYTHON       ?= python3
MODEL_PARAMS ?= $(BUILD)/signoff/applmv/spec/model/tt/model.params

.PHONY: model-sweep datasheet-plots large-signal

# Conversion gain against RF power, from the parameters of a model bench run
model-sweep:
	$(PYTHON) scripts/model_sweep.py $(MODEL_PARAMS) $(BUILD)/model_sweep

# Datasheet curves from the last whole run and the sweep's record
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/applmv/spec doc $(BUILD)/model_sweep/gain_power.csv \
	  $(BUILD)/large_signal/large_signal.csv

# Receive at tt against tone power, outside CI: gain, IF and LO shift. The
# receive row misses at the higher levels, which is what the record shows, so
# the sweep's verdict is not the target's. The record fails unless every level
# has a run that measures.
LARGE_SIGNAL_DBM ?= -45,-40,-35,-30,-25

large-signal: rtl-cosim rtl-synth layout
	-signoff sim signoff/applmv.toml rx --corner tt --at p_tone_dbm=$(LARGE_SIGNAL_DBM) \
	  --out $(BUILD)/signoff/large_signal > $(BUILD)/large_signal.log 2>&1
	$(PYTHON) scripts/large_signal.py $(BUILD)/signoff/large_signal $(BUILD)/large_signal/large_signal.csv \
	  $(LARGE_SIGNAL_DBM)
