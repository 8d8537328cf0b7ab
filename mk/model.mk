MODEL_RUN := build/model_record
MODEL_FIT := $(MODEL_RUN)/spec/model/tt
MODEL_SOURCES := model/huitone.sv rtl/huitone_count.sv $(wildcard benches/model/*) \
	scripts/model_bench.py scripts/model_fit.py scripts/model_figures.py $(wildcard spice/*.sp)

.PHONY: model-records model-curves model-count model-startup

model-records: model-curves model-count model-startup

# the model bench once at tt, whose fitted parameters the records use; a
# failed fit leaves no parameters, so the records below fail and say so
$(MODEL_FIT)/model_parameters.svh: $(MODEL_SOURCES) | cosim extract
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) || { rm -f $@; exit 1; }
	test -f $@

# tuning curves at 1 mV steps at every band code
model-curves:
	-$(MAKE) --no-print-directory $(MODEL_FIT)/model_parameters.svh
	python3 scripts/model_records.py curves $(MODEL_FIT) records/model_curves.txt

# the count at every band code and both vtune ends, en and tm raised together
model-count:
	-$(MAKE) --no-print-directory $(MODEL_FIT)/model_parameters.svh
	python3 scripts/model_records.py count $(MODEL_FIT) records/model_count.txt

# start-up from enable over 100 noise seeds at band 3, vtune 0.1 V and band 0, vtune 1.0 V
model-startup:
	-$(MAKE) --no-print-directory $(MODEL_FIT)/model_parameters.svh
	python3 scripts/model_records.py startup $(MODEL_FIT) records/model_startup.txt
