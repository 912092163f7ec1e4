SHELL := /bin/bash
CONFIG := signoff/isovane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all build logic-vvp test unit-tests logic-tests measure-tests signoff loop \
        bench plot-lock plot-noise clean loop-wrong loop-whole dr2

all: build

build: logic-vvp

logic-vvp: $(BUILD)/logic/isovane_cosim.vvp

$(BUILD)/logic/isovane_cosim.vvp: $(wildcard logic/isovane_*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -s isovane_cosim -o $@ $^

# tests and sign-off, as CI runs them
test: build unit-tests signoff

unit-tests: logic-tests measure-tests

logic-tests:
	tclsh logic/run_tests.tcl $(BUILD)/logic/tests

measure-tests:
	tclsh tests/measure.test
	tclsh tests/loopdeck.test
	tclsh tests/settling.test
	tclsh tests/logic_bench.test
	tclsh tests/inject.test
	tclsh tests/standby.test
	tclsh tests/model.test
	tclsh tests/spacing.test
	tclsh tests/skew.test
	tclsh tests/osc.test
	tclsh tests/det_delay_copies.test
	python3 tests/test_noise_budget.py
	tclsh benches/dac_step.tcl test

# every configuration, each to its own verdict; at most four runs at once, because a time point of ngspice costs
# about half as much again when eight runs share the machine
SIGNOFF_JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff:
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# the transistor run from power-up and the settling run with the behavioural ring at the typical corner, det_delay on transistors, over an hour of one core
loop: build
	tclsh benches/loop.tcl loop

# design-review runs at tt on the schematics, recorded in doc/design_review.rst
loop-wrong: build
	tclsh benches/loop.tcl loop wrong

loop-whole: build
	tclsh benches/loop.tcl whole

dr2: build
	for delay in 0.3 1.0 2.0; do tclsh benches/loop.tcl align $$delay || exit 1; done

# one bench at one corner while designing: make bench BENCH=osc CORNER=ss
BENCH ?= osc
CORNER ?= tt
BLOCK_BENCHES := pulse divider detector buffer phases skew
bench: build
	signoff sim $(if $(filter $(BENCH),$(BLOCK_BENCHES)),benches/blocks.toml,$(CONFIG)) $(BENCH) --corner $(CORNER)

# doc/lock_transient.png is generated: make plot-lock TRACE=<lock.csv of a loop run> TITLE="..."
TRACE ?= $(BUILD)/loop-whole/lock.csv
TITLE ?= Isovane lock transient, tt, every block on transistors
plot-lock:
	tclsh scripts/plot_lock.tcl $(TRACE) doc/lock_transient.png "$(TITLE)"

# doc/phase_noise.png is generated: make plot-noise NOISE_TABLE=<phase_noise.csv of a noise budget run at ss>
NOISE_TABLE ?= $(BUILD)/noise/phase_noise.csv
plot-noise:
	python3 model/noise/plot.py $(NOISE_TABLE) doc/phase_noise.png

clean:
	rm -rf $(BUILD)
