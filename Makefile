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

# The pending list comes first and the verdicts last: each configuration's SIGNOFF line and the groups
# that failed, also written to build/logs/verdicts for .ci/run to repeat after make's own lines.
signoff: setup rtl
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
