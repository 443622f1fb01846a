# ==============================================================================
# model.mk   records made with the real-number model
# ==============================================================================

BUILD        ?= build
PYTHON       ?= python3
MODEL_PARAMS ?= $(BUILD)/signoff/applmv/spec/model/tt/model.params

.PHONY: model-sweep datasheet-plots

# Conversion gain against RF power, from the parameters of a model bench run
model-sweep:
	$(PYTHON) scripts/model_sweep.py $(MODEL_PARAMS) $(BUILD)/model_sweep

# Datasheet curves from the last whole run and the sweep's record
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/applmv/spec doc $(BUILD)/model_sweep/gain_power.csv
