# liavga: netlists and layout from the sources, tests and sign-off
.PHONY: all netlists signoff check

all: netlists layout

include rtl/decoder.mk
include xschem/xschem.mk
include layout/layout.mk
include model/model.mk
include rtl/agc.mk
include flow/flow.mk

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

netlists: sheets schematics decoder

signoff: netlists
	signoff run signoff/liavga.toml

# Every configuration is run even when one fails, so the pending list is printed in full.
# The configurations are signed off side by side, each into its own log, which is printed
# once it ends. The drawn core's run is short and takes cores that the main one leaves idle.
check: netlists layout
	python3 -m pytest -q tests
	mkdir -p build/logs
	status=0; set --; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & set -- "$$@" $$!; \
	done; \
	for config in $(SIGNOFF_CONFIGS); do \
		wait $$1 || status=1; shift; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status
