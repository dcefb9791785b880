# ============================================================================
# Makefile  build, benches and tests of the ringamp filter
# ============================================================================

CONFIG  := signoff/filter.toml
CORNER  ?= tt
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF := signoff

CROSSINGS     := ff_cold,ff_hot_low,sf_cold,fs_cold,ss_cold_low_rc,ff_hot_high_rc

DUTY_CORNERS  := ss_cold_duty45 ss_cold_duty55 ss_hot_duty45 ss_hot_duty55
CM_BENCHES    := function_cm offset_cm
CM_CORNERS    := ss_cold ff_hot
CM_LEVELS     := 0.6 1.2
SWEEP_JOBS    ?= 4

.PHONY: crossings duty common_mode offset100 all build layout balance function capacitors test signoff pending unit ringamp tgate clkgen refgen sequencer sequencer_sim clean

all: function

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

.PHONY: model_check

MODEL_SOURCES  := rtl/sequencer.sv model/filter_model.sv
MODEL_INCLUDES := model/comment.svh tb/tone_stimulus.svh

build/model/filter_model_tb.vvp: $(MODEL_SOURCES) tb/filter_model_tb.sv $(MODEL_INCLUDES)
	mkdir -p build/model
	iverilog -g2012 -Wall -I model -I tb -o $@ $(filter %.sv,$^)

build/model/filter_model_run.vvp: $(MODEL_SOURCES) tb/filter_model_run.sv $(MODEL_INCLUDES)
	mkdir -p build/model
	iverilog -g2012 -Wall -I model -I tb -o $@ $(filter %.sv,$^)

# also writes the finite-gain parameter files beside it
build/model/reference.txt: model/reference.py model/loop.py tests/cases/model_ideal.params
	$(PYTHON) model/reference.py tests/cases/model_ideal.params build/model

# Passes only on the bench's own "failures = 0" line, so a crash or a
# missing file fails too.
model_check: build/model/filter_model_tb.vvp build/model/filter_model_run.vvp build/model/reference.txt
	vvp -n build/model/filter_model_tb.vvp > build/model/check.log; \
	status=$$?; \
	cat build/model/check.log; \
	test $$status -eq 0 && grep -qx 'failures = 0' build/model/check.log

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# int1's GDS and its plot doc/int1_layout.png; needs a Python with klayout
layout:
	$(KLAYOUT_PYTHON) layout/int1.py

# int1's extraction and the P/N balance of its nets. The old netlist is
# removed first, so a failed extraction fails here rather than checking a
# stale one.
balance: layout
	rm -f build/extracted/int1.spice
	$(SIGNOFF) extract signoff/int1.toml int1
	$(PYTHON) benches/balance.py build/extracted/int1.spice

# ----------------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------------

function: build
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

capacitors:
	$(PYTHON) model/capacitors.py --check

# Block benches, not rows: the ringamp in its feedback networks and the
# switch on-resistance, each at the locked extremes.
ringamp tgate clkgen refgen: build
	for corner in tt ss_cold ss_hot ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner --out build/$@/$$corner || exit 1; \
	done

sequencer: build
	$(SIGNOFF) sim $(CONFIG) sequencer_cosim --corner ss_cold

# self-checking RTL bench, the sign-off's sequencer_sim command
sequencer_sim: build/sequencer_tb.vvp
	vvp -n $<

# the sequencer through the stock OpenROAD flow, the sign-off's sequencer_flow
.PHONY: sequencer_flow
sequencer_flow:
	flow/sequencer_flow.sh

# ----------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/
# ----------------------------------------------------------------------------

# Each block's shortest bench at the crossings of the ranges, each bench in
# its own run folder
crossings: build layout
	status=0; \
	for bench in settling tgate clkgen refgen ringamp; do \
	    $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) \
	        --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# The function and settling benches with the clock at 45 % and 55 % duty
# (sweeps/duty.toml), SWEEP_JOBS cases at a time, each in its own run on one
# core so that a failure stops none of the others; each case's log goes to
# build/duty/CASE.log
duty: build layout
	rm -rf build/duty && mkdir -p build/duty
	for bench in function_duty settling_duty; do \
	    for corner in $(DUTY_CORNERS); do echo $$bench $$corner; done; \
	done | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'case=$${0}_$$1; \
	    $(SIGNOFF) sim sweeps/duty.toml $$0 -j 1 --corner $$1 --out build/duty/$$case \
	        > build/duty/$$case.log 2>&1; \
	    status=$$?; cat build/duty/$$case.log; exit $$status'

# function and offset with the input common mode at each end of its range,
# SWEEP_JOBS cases at a time, each on one core, so that every case runs when
# one fails; the figures go to build/common_mode/table.md
common_mode: build layout
	rm -rf build/common_mode && mkdir -p build/common_mode
	for bench in $(CM_BENCHES); do \
	    for corner in $(CM_CORNERS); do \
	        for level in $(CM_LEVELS); do echo $$bench $$corner $$level; done; \
	    done; \
	done | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'case=$$0-$$1-$$2; \
	    $(SIGNOFF) sim sweeps/common_mode.toml $$0 -j 1 --corner $$1 --at input_cm=$$2 \
	        --out build/common_mode/$$case > build/common_mode/$$case.log 2>&1; \
	    cat build/common_mode/$$case.log' || true
	$(PYTHON) sweeps/common_mode.py build/common_mode

# offset over 100 fixed-seed mismatch samples
offset100: build layout
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 100 --out build/offset100

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

.PHONY: datasheet

SPEC        ?= build/signoff/filter/spec
MODEL_SPEC  ?= build/signoff/filter/spec
OFFSET_SPEC ?= build/offset100/spec

# the PNGs of doc/datasheet.rst from finished sign-off runs, with the model
# run again at tt for the response
datasheet:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py --spec $(SPEC) --model $(MODEL_SPEC) --offset $(OFFSET_SPEC) --out doc

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build layout capacitors model_check balance signoff pending unit

# Both configurations run side by side, so that int1's checks take no wall
# time of their own, and each is judged even when the other fails.
signoff: build layout
	$(SIGNOFF) run signoff/int1.toml > build/signoff_int1.log 2>&1 & int1=$$!; \
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$int1 || status=1; \
	cat build/signoff_int1.log; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
