LAYOUT_DIR := build/layout
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/huitone_core.gds

# the kit's PCells load from KLAYOUT_PATH in the klayout module as in the application
$(LAYOUT_DIR)/huitone_core.gds: layout/huitone_core.py mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/huitone_core.py $@

layout-png: $(LAYOUT_DIR)/huitone_core.gds
	KLAYOUT_PATH=$(LAYOUT_KIT) GDS=$< PNG=doc/huitone_core.png klayout -zz -r layout/core_png.py
