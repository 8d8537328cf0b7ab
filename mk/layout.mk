LAYOUT_DIR := build/layout
EXTRACT_DIR := build/extracted
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract
layout: $(LAYOUT_DIR)/huitone_core.gds
extract: $(EXTRACT_DIR)/huitone_core_merged.spice

# the kit's PCells load from KLAYOUT_PATH in the klayout module as in the application.
# The PCell library writes its preprocessed modules into the temp folder under
# fixed names and deletes them, so two builds at once (two faults) broke each
# other: every build gets a temp folder of its own
$(LAYOUT_DIR)/huitone_core.gds: layout/huitone_core.py mk/layout.mk
	mkdir -p $(LAYOUT_DIR)/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR)/tmp) KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/huitone_core.py $@

layout-png: $(LAYOUT_DIR)/huitone_core.gds
	mkdir -p $(LAYOUT_DIR)/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR)/tmp) KLAYOUT_PATH=$(LAYOUT_KIT) GDS=$< PNG=doc/huitone_core.png klayout -zz -r layout/core_png.py

# with the merged netlist named in the configuration, signoff extract copies that one, so
# merged is emptied for Magic's own, which is kept under a name of its own
$(EXTRACT_DIR)/huitone_core_magic.spice: $(LAYOUT_DIR)/huitone_core.gds spice/huitone_core.sp
	signoff extract signoff/huitone_core.toml huitone_core -D merged=
	mv $(EXTRACT_DIR)/huitone_core.spice $@

$(EXTRACT_DIR)/huitone_core_merged.spice: $(EXTRACT_DIR)/huitone_core_magic.spice spice/huitone_core.sp scripts/merge_extracted.py
	python3 scripts/merge_extracted.py $< spice/huitone_core.sp huitone_core $@
