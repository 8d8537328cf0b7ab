SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/huitone.toml
BENCHES := tuning startup powerdown divider count

include mk/cosim.mk

.PHONY: all typical test unit signoff clean

all: cosim

# the main job: every bench once at the typical corner
typical: cosim
	signoff sim $(CONFIG) $(BENCHES) --corner tt

unit: cosim
	python3 -m pytest -q tests

signoff: cosim
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

# project tests first, sign-off last, so its verdict is the closing line
test: unit signoff

clean:
	rm -rf build
