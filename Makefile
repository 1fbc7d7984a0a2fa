# HANOC build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the benches are sized for 8 cores at most
JOBS := $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

.PHONY: all setup rtl layout pytest signoff test convert convert-cosim trim-table plots clean

all: setup rtl

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/hanoc_ctrl.vvp

build/rtl/hanoc_ctrl.vvp: rtl/hanoc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The drawn core blocks, written to build/gds by the klayout.db script
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	$(LAYOUT_PYTHON) layout/hanoc_core.py

# The core's layout plot in doc/, rendered from the GDS by KLayout in batch mode
.PHONY: layout-plot
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/hanoc_core.gds doc/hanoc_core_layout.png --width 800

pytest: setup rtl
	$(PY) -m pytest -q tests

# The README's test command: own tests first, then every configuration in signoff/
test: pytest signoff

# The pending list comes first and the verdicts last: each configuration's SIGNOFF line and the groups
# that failed, also written to build/logs/verdicts for .ci/run to repeat after make's own lines.
signoff: setup rtl layout
	@mkdir -p build/logs; rm -f build/logs/verdicts; \
	echo "== signoff/pending"; cat signoff/pending; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    signoff run -j $(JOBS) $$config > build/logs/$$name.log 2>&1; rc=$$?; \
	    cat build/logs/$$name.log; \
	    [ $$rc = 0 ] || status=1; \
	    { echo "$$config (exit $$rc):"; \
	      grep -E '^(FAIL|ERROR) ' build/logs/$$name.log | sed 's/^/  /'; \
	      if grep -q '^SIGNOFF ' build/logs/$$name.log; then grep '^SIGNOFF ' build/logs/$$name.log | sed 's/^/  /'; \
	      else echo "  no SIGNOFF line: signoff exited $$rc"; fi; \
	    } >> build/logs/verdicts; \
	done; \
	echo "== verdicts"; cat build/logs/verdicts; \
	exit $$status

# The main job: one conversion of 20 pF at tt, printing the count
convert: setup rtl layout
	signoff sim signoff/hanoc.toml convert --corner tt

# The convert bench with a co-simulated test-mode pass at M = 256, about 45 minutes at tt
convert-cosim: setup rtl layout
	signoff sim benches/long.toml convert_cosim --corner tt

# Period ratio with Cx 0.1 to 1 % above CREF over 250 periods, at tt then slow: about 30 minutes
# of four cores at each corner on the extracted core. LOCK_PERIODS=20 gives a short check of the bench.
LOCK_CTRIM ?= 15
LOCK_PERIODS ?= 250
LOCK_JOBS ?= 4
.PHONY: lock-run
lock-run: setup layout
	@for corner in tt slow; do \
	    HANOC_LOCK_CTRIM=$(LOCK_CTRIM) HANOC_LOCK_PERIODS=$(LOCK_PERIODS) HANOC_LOCK_JOBS=$(LOCK_JOBS) \
	        signoff sim benches/long.toml lock --corner $$corner --out build/signoff/lock_$$corner || exit 1; \
	done

# The offset, startup, switchbox_ron and linearity benches once at each crossed condition of
# benches/crossings.toml, CROSS_JOBS runs at a time; each linearity run takes four cores of its own.
# A missed row or a failed run fails the target once every run has ended.
CROSS_BENCHES := offset startup switchbox_ron linearity
CROSS_CORNERS := cross_a cross_b cross_c cross_d cross_e
CROSS_JOBS ?= 2
.PHONY: crossings
crossings: setup rtl layout
	@mkdir -p build/crossings; \
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo "$$bench $$corner"; done; done | \
	xargs -P $(CROSS_JOBS) -n 2 sh -c 'signoff sim -j 1 benches/crossings.toml $$0 --corner $$1 \
	    --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1 \
	    || { tail -n 3 build/crossings/$$0_$$1.log; echo "$$0 at $$1: missed or failed, see build/crossings/$$0_$$1.log"; exit 1; }; tail -n 3 build/crossings/$$0_$$1.log'

# The trim's load independence: the trim bench, 20 seeds at tt, judged on the period ratio's square
# root at 1 and 30 pF (row load_residual of benches/long.toml); about 20 minutes of one core a seed
LOAD_RESIDUAL_JOBS ?= 4
.PHONY: load-residual
load-residual: setup rtl layout
	signoff sim benches/long.toml trim_load --corner tt --samples 20 -j $(LOAD_RESIDUAL_JOBS) --out build/signoff/load_residual

# The residual that the typical codes leave at slow and fast: the trim bench on 20 seeds at tt
# records each seed's codes in build/trim_codes, then the same seeds run at slow and fast with those
# codes, each with its periods at 1, 8 and 30 pF. About 15 to 20 minutes of one core a seed.
RESIDUAL_JOBS ?= 6
.PHONY: residual-corners
residual-corners: setup rtl layout
	rm -rf build/trim_codes
	signoff sim benches/long.toml trim_record --corner tt --samples 20 -j $(RESIDUAL_JOBS) --out build/signoff/trim_record
	@for corner in slow fast; do \
	    signoff sim benches/long.toml trim_tt_codes --corner $$corner --samples 20 -j $(RESIDUAL_JOBS) \
	        --out build/signoff/trim_tt_codes_$$corner || exit 1; \
	done

# The tester procedure's TRIM table, measured at tt (writes hanoc/trim_gain_tt.json)
trim-table: setup layout
	$(PY) -m hanoc.trim_table

# The tester procedure's CTRIM table and c0, measured at tt (writes hanoc/cref_tt.json)
.PHONY: cref-table
cref-table: setup layout
	$(PY) -m hanoc.cref_table

# Period and start-up figures from the last runs of their benches (see doc/plots.py)
plots: setup
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PY) doc/plots.py

clean:
	rm -rf build

# The controller through the stock ORFS flow on sky130hd, about 3 minutes of three cores
.PHONY: flow
flow: setup
	signoff sim signoff/hanoc.toml flow --corner tt --out build/signoff/flow

# The whole IP converting 30 pF with the controller as sky130_fd_sc_hd transistors on its own
# supply, one ngspice run at tt. It does not run in CI: the first 60 us of the 560 us conversion
# took more than 26 minutes of one core.
.PHONY: power-ctrl
power-ctrl: setup layout
	signoff sim flow/power_ctrl.toml power_ctrl --corner tt --out build/signoff/power_ctrl

# The logic bench (controller around the real-number model) and the reset test, in Icarus
.PHONY: logic reset
logic: setup
	signoff sim signoff/hanoc.toml logic --corner tt --out build/signoff/logic

reset: setup
	signoff sim signoff/hanoc.toml reset --corner tt --out build/signoff/reset

# The model's parameters from the transistors at one corner, then its ENOB over 1 to 30 pF at
# M = 256, and its Tx/TREF at 20 pF against the transistors'; about 5 minutes of three cores each
MODEL_CORNER ?= tt
.PHONY: model agree
model: setup rtl layout
	signoff sim benches/long.toml model --corner $(MODEL_CORNER) --out build/signoff/model_$(MODEL_CORNER)

agree: setup rtl layout
	signoff sim benches/long.toml agree --corner $(MODEL_CORNER) --out build/signoff/agree_$(MODEL_CORNER)

# The model's count and INL figure and its reading errors, from the model bench at every corner
.PHONY: model-plots
model-plots: setup
	for corner in tt slow fast; do $(MAKE) model MODEL_CORNER=$$corner || exit 1; done
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PY) doc/model_plots.py
