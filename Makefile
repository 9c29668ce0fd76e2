# ------------------------------------------------------------------------------
# Makefile    build, bench and sign-off targets of circtrimfilter
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic typ blocks test check clean

all: logic

logic:
	$(MAKE) -C logic

# Whole filter with its logic at typical: calibrate, then a 10 kHz tone
typ: logic
	$(SIGNOFF) sim signoff/circtrimfilter.toml typ_run --corner typ

# Design benches of the blocks at their corners, recorded in runs/
blocks: logic
	$(PYTHON) -m benches.record

test:
	$(PYTHON) -m pytest -q tests

check: logic test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
