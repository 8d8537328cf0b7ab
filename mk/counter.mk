COUNTER_DIR := build/counter
COUNTER_FINAL := $(COUNTER_DIR)/flow/results/ihp-sg13g2/huitone_count/base/6_final.v
COUNTER_KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: counter
counter: $(COUNTER_DIR)/huitone_count_cells.sp

# the counter as the stock flow routes it, every cell as the kit's transistor
# netlist, for the benches that read the macro's supply currents. The flow
# runs in a folder of its own, apart from make flow and the flow bench
$(COUNTER_FINAL): rtl/huitone_count.sv $(wildcard flow/*) mk/counter.mk
	bash flow/run.sh $(COUNTER_DIR)/flow

$(COUNTER_DIR)/huitone_count_cells.sp: $(COUNTER_FINAL) scripts/counter_cells.py
	python3 scripts/counter_cells.py $< $(COUNTER_KIT_CELLS) $@
