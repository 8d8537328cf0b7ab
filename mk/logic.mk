LOGIC_WORK := build/logic

.PHONY: logic
logic:
	python3 scripts/logic_bench.py $(LOGIC_WORK)
