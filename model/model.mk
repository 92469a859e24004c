# VERILOG-A MODEL
MODEL_OSDI := build/model/liavga.osdi
MODEL_PARAMETERS ?= build/signoff/liavga.sim.model/spec/model/tt/parameters.spice
MODEL_RECORDS := build/model/records
MODEL_RUN ?= tt fit at $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: model model-test model-records

all check: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/liavga.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-test:
	python3 -m pytest -q tests/test_model_bench.py tests/test_model_records.py

# The parameters come from a model bench run, which this target does not start.
model-records: $(MODEL_OSDI)
	@test -f $(MODEL_PARAMETERS) || { echo "model-records: $(MODEL_PARAMETERS) not found," \
		"run 'signoff sim signoff/liavga.toml model --corner tt --samples 0' first" >&2; exit 1; }
	@mkdir -p $(MODEL_RECORDS)
	cp $(MODEL_PARAMETERS) $(MODEL_RECORDS)/parameters.spice
	python3 model/records.py $(MODEL_RECORDS)/parameters.spice $(MODEL_RECORDS) \
		> $(MODEL_RECORDS)/records.txt
	cat $(MODEL_RECORDS)/records.txt
	python3 model/plot_compression.py $(MODEL_RECORDS)/compression.csv doc/model_compression.png \
		--run "$(MODEL_RUN)"
