# VERILOG-A MODEL
MODEL_OSDI := build/model/liavga.osdi

.PHONY: model model-test

all check: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/liavga.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-test:
	python3 -m pytest -q tests/test_model_bench.py
