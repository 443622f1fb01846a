# ==============================================================================
# layout.mk   Magic build of the drawn core
# ==============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    ?= build
PYTHON   ?= python3

LAYOUT_OUT    := $(BUILD)/layout
LAYOUT_MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS    := $(LAYOUT_OUT)/lmv_core.gds
LAYOUT_SPICE  := $(LAYOUT_OUT)/lmv_core.spice

.PHONY: layout layout-png

layout: $(LAYOUT_SPICE)

# Magic writes its cells into the folder it runs in, so the build runs there.
$(LAYOUT_GDS): layout/lmv_core.tcl layout/extblock.py
	@mkdir -p $(LAYOUT_OUT)/magic
	rm -f $(LAYOUT_OUT)/magic/*.mag $(LAYOUT_OUT)/magic/*.gds
	cd $(LAYOUT_OUT)/magic && $(LAYOUT_MAGIC) $(abspath layout/lmv_core.tcl) > build.log 2>&1 \
	  || { tail -20 build.log; exit 1; }
	test -s $(LAYOUT_OUT)/magic/lmv_core.gds || { tail -20 $(LAYOUT_OUT)/magic/build.log; exit 1; }
	$(PYTHON) layout/extblock.py $(LAYOUT_OUT)/magic/lmv_core.gds $@

layout-png: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $< doc/lmv_core_layout.png

# Magic's extraction through the sign-off command, then one device for each
# set of parallel fingers. The merged netlist does not exist yet while it is
# being made, so the configuration's merged path is emptied for this run.
$(LAYOUT_SPICE): $(LAYOUT_GDS) layout/merge_fingers.py spice/lmv_core.spice
	signoff extract -D merged= --out $(BUILD)/signoff/lmv_core.extract --to $(LAYOUT_OUT)/extracted \
	  signoff/lmv_core.toml lmv_core
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_OUT)/extracted/lmv_core.spice $@
