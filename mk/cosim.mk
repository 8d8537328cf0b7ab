COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/huitone_count_cosim.sv rtl/huitone_count.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/huitone_count.so

# tm is low from time zero in every deck, and Verilator fires an asynchronous
# reset on that level only when it emulates the initial edges.
# vlnggen names the library after the first .v file on its command line, so
# SystemVerilog sources give a bare .so, which is renamed.
$(COSIM_DIR)/huitone_count.so: $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --x-initial-edge --top-module huitone_count_cosim $(abspath $(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@
