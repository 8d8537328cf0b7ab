SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/huitone.toml
BENCHES := tuning startup fastcharge powerdown divider count phasenoise model logic flow

include mk/cosim.mk
include mk/counter.mk
include mk/layout.mk
include mk/drift.mk
include mk/count_ends.mk
include mk/plots.mk
include mk/flow.mk
include mk/logic.mk
include mk/model.mk

.PHONY: all typical test unit signoff crossings clean

all: cosim extract counter

# the main job: every bench once at the typical corner
typical: cosim extract counter
	signoff sim $(CONFIG) $(BENCHES) --corner tt

unit: cosim
	python3 -m pytest -q tests

signoff: cosim extract counter
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

# the shortest benches at the crossings, once outside CI
CROSSINGS := signoff/crossings/huitone_crossings.toml
crossings: cosim extract counter
	signoff sim $(CROSSINGS) tuning fastcharge powerdown divider --out build/crossings

# project tests first, sign-off last, so its verdict is the closing line
test: unit signoff

clean:
	rm -rf build
