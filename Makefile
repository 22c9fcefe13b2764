# jujrad build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

include mk/logic.mk

.PHONY: all convert logic layout test signoff pytest pending clean

all: convert

convert: logic
	signoff sim signoff/jujrad.toml range_a --corner tt --samples 0

logic: build/sequencer/sequencer_cosim.so

# drawn blocks, build/gds/CELL.gds
DRAWN := cap_bank switches
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py layout/%.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd cells=$* -r layout/draw.py
	@test -f $@ || { echo "layout/draw.py did not write $@"; false; }

# Only SIGNOFF PASS or OPEN (every miss listed in signoff/pending) lets this pass.
signoff: logic layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

pytest: logic
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict decides the exit.
test: logic
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory pytest || status=1; \
	exit $$status

clean:
	rm -rf build
