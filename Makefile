# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off stiquad
# ----------------------------------------------------------------------------

CONFIG  := signoff/stiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all setup loop bench test rtl check plots clean

all: loop

setup:
	scripts/setup.sh

# closed transistor loop at one corner
loop: setup rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# any bench at one corner: make bench BENCH=cp CORNER=slow
bench: setup rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

rtl: setup
	$(MAKE) -C rtl

test: setup rtl
	$(PYTHON) -m pytest -q tests

# The test command: unit tests, then the whole sign-off of every
# configuration. Each runs even when one before it fails.
check: test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config --out build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

plots: setup
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
