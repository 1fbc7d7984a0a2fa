# HANOC build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the benches are sized for 8 cores at most
JOBS := $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

.PHONY: all setup rtl pytest signoff test convert convert-cosim trim-table plots clean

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

pytest: setup rtl
	$(PY) -m pytest -q tests

# The README's test command: own tests first, then every configuration in signoff/
test: pytest signoff

signoff: setup rtl
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The main job: one conversion of 20 pF at tt, printing the count
convert: setup rtl
	signoff sim signoff/hanoc.toml convert --corner tt

# The convert bench with a co-simulated test-mode pass at M = 256, about 45 minutes at tt
convert-cosim: setup rtl
	signoff sim benches/long.toml convert_cosim --corner tt

# The tester procedure's TRIM table, measured at tt (writes hanoc/trim_gain_tt.json)
trim-table: setup
	$(PY) -m hanoc.trim_table

# Figures for the datasheet, from the last runs of the named benches (see doc/plots.py)
plots: setup
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PY) doc/plots.py

clean:
	rm -rf build
