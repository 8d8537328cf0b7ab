SWEEP_CONFIG := signoff/sweep/huitone_sweep.toml
PLOTS_DIR := build/plots
PLOTS_JOBS ?= 2
PLOTS_NETLISTS := $(wildcard spice/*.sp) build/extracted/huitone_core_merged.spice

.PHONY: plots

# transistor runs outside CI, about 20 CPU minutes in all: the sweep at tt,
# ss_cold and ff_hot, supply pushing at tt, and the startup bench at tt.
# Each stamp is written only when its runs passed, so a rerun draws again
# without simulating
plots: $(PLOTS_DIR)/sweep.done $(PLOTS_DIR)/startup.done
	python3 scripts/plots.py draw --sweep $(PLOTS_DIR)/sweep/spec/sweep --startup $(PLOTS_DIR)/startup/spec/startup/tt --out doc

$(PLOTS_DIR)/sweep.done: $(SWEEP_CONFIG) signoff/sweep/tuning_sweep.sp signoff/sweep/pushing.sp scripts/plots.py $(PLOTS_NETLISTS) | cosim extract
	mkdir -p $(PLOTS_DIR)
	signoff sim -j $(PLOTS_JOBS) --out $(PLOTS_DIR)/sweep $(SWEEP_CONFIG) sweep > $(PLOTS_DIR)/sweep.log 2>&1 || { cat $(PLOTS_DIR)/sweep.log; exit 1; }
	signoff sim -j $(PLOTS_JOBS) --out $(PLOTS_DIR)/pushing --corner tt --at vdd=1.08,1.2,1.32 $(SWEEP_CONFIG) pushing > $(PLOTS_DIR)/pushing.log 2>&1 || { cat $(PLOTS_DIR)/pushing.log; exit 1; }
	cat $(PLOTS_DIR)/sweep.log $(PLOTS_DIR)/pushing.log
	touch $@

$(PLOTS_DIR)/startup.done: $(CONFIG) benches/startup.sp scripts/startup_figures.py $(PLOTS_NETLISTS) | cosim extract
	mkdir -p $(PLOTS_DIR)
	signoff sim --out $(PLOTS_DIR)/startup --corner tt $(CONFIG) startup > $(PLOTS_DIR)/startup.log 2>&1 || { cat $(PLOTS_DIR)/startup.log; exit 1; }
	cat $(PLOTS_DIR)/startup.log
	touch $@
