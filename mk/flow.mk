FLOW_WORK := build/flow

.PHONY: flow
flow:
	python3 scripts/flow_bench.py $(FLOW_WORK)
