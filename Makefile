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
check: netlists layout
	python3 -m pytest -q tests
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status
