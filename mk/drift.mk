DRIFT_CONFIG := signoff/drift/huitone_drift.toml
DRIFT_RECORD := records/drift.txt

.PHONY: drift

# amplitude and frequency of the running macro over 10 us at ff_hot and
# ss_cold, about an hour of one core for each corner. The figures are
# recorded whether the rows are met or not, and the target fails with signoff
drift: cosim extract
	mkdir -p build $(dir $(DRIFT_RECORD))
	signoff sim -j 2 --out build/drift $(DRIFT_CONFIG) drift > build/drift.log 2>&1; \
	status=$$?; \
	{ echo "make drift, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD 2>/dev/null)"; \
	  cat build/drift.log; } > $(DRIFT_RECORD); \
	cat build/drift.log; \
	exit $$status
