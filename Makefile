# moltap: make netlists | model | loop | test
# `make test` is the project's test command (README): it builds the cell netlists from the xschem
# schematics, runs the Python checks, then `signoff run` on each configuration in signoff/.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps netlists pytest model loop line test standby tapfit layout clean

# the Python packages that the benches, the model and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists:
	bash tools/netlist_cells.sh

pytest: deps
	$(PYTHON) -m pytest -q tests

line: deps netlists
	signoff sim signoff/moltap.toml line --corner tt --samples 0

model: deps netlists
	signoff sim signoff/moltap.toml model --corner tt

# the transistor loop at typical, 400 and 200 MHz; lock transients in doc/lock_transient_tt*.png
loop: deps netlists
	$(PYTHON) tools/make_loop.py

standby tapfit layout:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

test: deps netlists pytest
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build

# ---- logic: the cocotb bench around the model, the reset test, the line tables they read
.PHONY: logic reset line_tables

logic: deps
	signoff sim signoff/moltap.toml logic

reset: deps
	signoff sim signoff/moltap.toml reset

# the line bench at tt and ss, then tests/cases/line_table_<corner>.csv from each run's log
line_tables: deps netlists
	@set -e; for c in tt ss; do \
	  signoff sim --out build/signoff/line_$$c signoff/moltap.toml line --corner $$c --samples 0; \
	  $(PYTHON) tools/line_table.py build/signoff/line_$$c/spec/line/$$c/command.log --corner $$c; \
	done
