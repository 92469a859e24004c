# STOCK OPENROAD FLOW ON THE LOGIC
.PHONY: flow flow-test

flow:
	scripts/flow.sh build/flow/run

flow-test:
	python3 -m pytest -q tests/test_flow_reports.py
