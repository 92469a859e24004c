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
# The tests and the configurations run side by side, each into its own log, which is printed
# once it ends. The drawn core's run is short and takes cores that the main one leaves idle.
# signoff hands each planted fault its cores divided by the number of faults (one of eight
# for five faults, which its pool runs two at a time), so the longest fault's runs went two
# by two while the other cores idled. Three times the machine's cores gives each fault four;
# the spec runs then share the cores 24 at a time (doc/notes/ci-time.md).
SIGNOFF_CORES ?= $(shell echo $$((3 * $$(nproc))))

check: netlists layout
	mkdir -p build/logs
	status=0; set --; \
	python3 -m pytest -q tests > build/logs/tests.log 2>&1 & set -- "$$@" $$!; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run -j $(SIGNOFF_CORES) $$config > build/logs/$$(basename $$config .toml).log 2>&1 & set -- "$$@" $$!; \
	done; \
	wait $$1 || status=1; shift; cat build/logs/tests.log; \
	for config in $(SIGNOFF_CONFIGS); do \
		wait $$1 || status=1; shift; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status
