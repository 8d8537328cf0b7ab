COUNT_ENDS_CONFIG := signoff/count_ends/huitone_count_ends.toml
COUNT_ENDS_RECORD := records/count_ends.txt
COUNT_ENDS_COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: count_ends

# the count at band 3 with vtune 0.1 V and band 0 with vtune 1.0 V, at ss_cold
# and ff_hot, 5 to 11 minutes of one core a run. The figures are recorded
# whether the rows are met or not, and the target fails with signoff
count_ends: cosim extract
	mkdir -p build $(dir $(COUNT_ENDS_RECORD))
	signoff sim -j 2 --out build/count_ends $(COUNT_ENDS_CONFIG) count > build/count_ends.log 2>&1; \
	status=$$?; \
	{ echo "make count_ends, $$(date -u +%Y-%m-%d), commit $(COUNT_ENDS_COMMIT)"; \
	  cat build/count_ends.log; } > $(COUNT_ENDS_RECORD); \
	cat build/count_ends.log; \
	exit $$status
