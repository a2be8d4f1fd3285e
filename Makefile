# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off stiquad
# ----------------------------------------------------------------------------

CONFIG  := signoff/stiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all setup loop bench test rtl logic check plots clean

all: loop

setup:
	scripts/setup.sh

# closed transistor loop at one corner
loop: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# Development decks of the loop, outside sign-off. Each replays the newest
# typical loop run with behavioural blocks, then the transistor PFD, then
# the transistor pump, then the pump with its compensators frozen.
LOOP_STAGES := loop-behavioural loop-pfd loop-pump loop-frozen
.PHONY: $(LOOP_STAGES)

$(LOOP_STAGES): setup rtl
	$(PYTHON) scripts/loop_bench.py --develop $(@:loop-%=%)

# Pump charge against lead over the last 256 cycles of a loop run's settling
# run, which is run again with the pump's output current saved (about 15 CPU
# minutes), and the model bench's pulse runs, held and swung into the filter,
# at the same trim and lock voltage.
LOOP_RUN ?= build/signoff/stiquad/spec/loop/$(CORNER)
.PHONY: pump-in-lock
pump-in-lock: setup rtl
	$(PYTHON) scripts/pump_in_lock.py $(LOOP_RUN) build/pump_in_lock/$(CORNER)

# any bench at one corner: make bench BENCH=cp CORNER=slow
bench: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# block benches at the crossing corners, outside sign-off (about an hour)
.PHONY: crossings
crossings: setup layout
	crossings/run.sh

# model bench, plan and cold start included, at the two crossings that bound
# the oscillator's gain (slow and cold, fast and hot at low supply)
.PHONY: crossing-model
crossing-model: setup rtl layout
	crossings/run.sh model

# the oscillator's shift from the slow corner to slow and cold, for the
# model's temperature ramp, from the model bench's fit at the slow corner and
# the fit that make crossing-model wrote at slow_cold
.PHONY: cold-shift
cold-shift: setup
	cp build/crossings/model_slow_cold/spec/model/slow_cold/fit.svh model/fit/slow_cold.svh
	$(PYTHON) model/cold_shift.py model/fit/slow.svh model/fit/slow_cold.svh \
		--out model/fit/cold_shift.svh --warm-name model/fit/slow.svh --cold-name model/fit/slow_cold.svh

# Calibration over the channel grid at every crossing of process corner,
# both supplies at each end of their range and both ends of temperature
# (24 runs, about 4 CPU hours, four at a time)
.PHONY: cal-crossings
cal-crossings: setup
	$(SIGNOFF) sim $(CONFIG) cal --corner typical,slow,fast --at temp=-40,125 \
		--at vdd=1.14,1.26 --at vcc=2.375,2.625 -j 4 --out build/cal_crossings

# Settling runs locked at each vctrl watch tap at the largest trim, judged
# by the pump node rows, outside sign-off (six runs of 13 to 20 CPU minutes,
# three at a time). The runs print no agreement, cycle or power figures, so
# signoff sim always reports those rows unmeasured and exits 1. That exit is
# ignored, and a run counts as failed only when it printed no pump node.
WATCH_RUNS := $(foreach tap,low high,$(foreach corner,typical slow fast,$(tap)_$(corner)))
.PHONY: watch-taps $(WATCH_RUNS:%=watch-tap-%)
watch-taps: setup rtl layout
	$(MAKE) -j3 -k -O $(WATCH_RUNS:%=watch-tap-%)

$(WATCH_RUNS:%=watch-tap-%): watch-tap-%:
	-LOOP_WATCH_TAP=$(word 1,$(subst _, ,$*)) $(SIGNOFF) sim $(CONFIG) loop \
		--corner $(word 2,$(subst _, ,$*)) --samples 0 --out build/watch_taps/$*
	grep -q '^pump_node_low_v = ' build/watch_taps/$*/spec/loop/$(word 2,$(subst _, ,$*))/command.log

rtl: setup
	$(MAKE) -C rtl

# logic: lint, latch check, reset test and the bench around the model
logic: setup
	$(MAKE) -C rtl lint synth reset
	$(PYTHON) tests/logic_bench.py

.PHONY: flow
flow:
	flow/run.sh

.PHONY: firmware
firmware: setup
	$(MAKE) -s -C firmware/sim run

# loop model: fit and figures at one corner, then its phase noise plot. A
# missed row still leaves a fit, and the copy fails if the run wrote none.
.PHONY: model
model: setup layout
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/fit.svh model/fit/$(CORNER).svh
	$(PYTHON) model/noise_plot.py build/model/$(CORNER)/spec/model/$(CORNER)/phase_noise.csv \
		--title "model bench, $(CORNER) corner"

test: setup rtl
	$(PYTHON) -m pytest -q tests

# The test command: the whole sign-off of every configuration, with the unit
# tests running beside them. Each runs even when another fails. The other
# configurations and the unit tests write to their own logs, printed once
# they end, because their output would otherwise break into the lines of
# the main configuration's sign-off.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

check: setup rtl layout
	@mkdir -p build; status=0; others=""; \
	$(PYTHON) -m pytest -q tests > build/unit_tests.log 2>&1 & tests=$$!; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config --out build/signoff/$$name > build/signoff_$$name.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	$(SIGNOFF) run $(CONFIG) --out build/signoff/$$(basename $(CONFIG) .toml) || status=1; \
	for job in $$others; do \
	    wait $${job%%:*} || status=1; \
	    echo "== $${job#*:}"; cat build/signoff_$${job#*:}.log; \
	done; \
	wait $$tests || status=1; \
	echo "== unit tests"; cat build/unit_tests.log; exit $$status

.PHONY: layout
layout: setup
	$(PYTHON) layout/cp.py

plots: setup
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
