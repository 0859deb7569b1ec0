# moltap: make netlists | model | loop | layout | test
# `make test` is the project's test command (README): it builds the cell netlists from the xschem
# schematics, runs the Python checks, draws the line (layout-build), then `signoff run` on each
# configuration in signoff/.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps netlists pytest model loop line test standby tapfit layout layout-build line-netlist clean

# the Python packages that the benches, the model and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists:
	bash tools/netlist_cells.sh

pytest: deps
	$(PYTHON) -m pytest -q tests

line: deps netlists line-netlist
	signoff sim signoff/moltap.toml line --corner tt --samples 0

model: deps netlists line-netlist
	signoff sim signoff/moltap.toml model --corner tt

# the transistor loop at typical, 400 and 200 MHz; lock transients in doc/lock_transient_tt*.png
loop: deps netlists line-netlist
	$(PYTHON) tools/make_loop.py

tapfit:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# standby and wake on transistors at 105 C at tt, ss and ff, one core each, through the standby bench of
# benches/standby_wake.toml (moltap's configuration plus that bench, kept out of signoff/ and CI)
STANDBY_CORNERS = tt ss ff
standby: deps netlists line-netlist
	@pids=""; for c in $(STANDBY_CORNERS); do \
	  out=build/signoff/standby_$$c; mkdir -p build/signoff; \
	  echo "make standby: signoff sim --out $$out benches/standby_wake.toml standby --corner $$c --samples 0 --at temp=105 (log $$out.log)"; \
	  signoff sim --out $$out benches/standby_wake.toml standby --corner $$c --samples 0 --at temp=105 >$$out.log 2>&1 & \
	  pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(STANDBY_CORNERS); do \
	  log=$$(ls build/signoff/standby_$$c/spec/standby/*/command.log 2>/dev/null | head -1); \
	  if [ -z "$$log" ]; then echo "make standby: $$c: no command log (see build/signoff/standby_$$c.log)"; rc=1; continue; fi; \
	  echo "== $$c, 105 C ($$log)"; \
	  grep -E "^(locked_err_ps|droop_mv|relock_err_ps_tran|relock_err_ps) = |FAILED" $$log || rc=1; \
	  awk '/^note: ngspice .* s of CPU/ {s += $$(NF-3)} END {printf "ngspice CPU %.1f core-minutes\n", s / 60}' $$log; \
	done; \
	if [ $$rc -ne 0 ]; then echo "make standby: FAILED at a corner (see the logs above)"; fi; exit $$rc

# the drawn line: Magic in batch on layout/dl_line.tcl from the project's root, which writes
# build/layout/dl_line.mag with its subcells dl_stage, tap_buf and tap_split, and dl_line.gds.
# stdin is /dev/null, so that a script that does not quit ends Magic instead of waiting at its prompt.
MAGICRC = $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout-build:
	@[ -n "$$PDK_ROOT" ] || { echo "make $@: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"; exit 1; }
	@[ -f layout/dl_line.tcl ] || { echo "make $@: no layout/dl_line.tcl (the Magic script of the line)"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dl_line.tcl </dev/null
	@for f in build/layout/dl_line.mag build/layout/dl_line.gds; do \
	  [ -s $$f ] || { echo "make $@: Magic wrote no $$f"; exit 1; }; done

# the line's netlist for moltap's benches: Magic's flat extraction (signoff extract) with each group of
# parallel fingers as one kit device with m, which simulates the same to 0.01 ps in about a quarter
# less time
line-netlist: layout-build
	signoff extract signoff/dl_line.toml dl_line
	@mkdir -p build/line
	$(PYTHON) tools/merge_fingers.py build/extracted/dl_line.spice build/line/dl_line.spice

# the line drawn, signed off alone (signoff/dl_line.toml), and drawn into doc/dl_line_layout.png
layout: deps netlists layout-build
	signoff run signoff/dl_line.toml
	@[ -n "$$PYTHON_EXE" ] || { echo "make $@: PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$$PYTHON_EXE tools/layout_png.py build/layout/dl_line.gds doc/dl_line_layout.png

test: deps netlists pytest line-netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build

# ---- logic: the cocotb bench around the model, the reset test, the line tables they read
.PHONY: logic reset line_tables

logic: deps
	signoff sim signoff/moltap.toml logic

reset: deps
	signoff sim signoff/moltap.toml reset

# the line bench at tt and ss, then tests/cases/line_table_<corner>.csv from each run's log. The lock
# flops' offset (ITAP8's path beyond TAP8's plus the flops' setup less their clock delay) comes from the
# probe bench's period sweep (doc/design.md, "Lock detector"). A row that the line bench misses (as
# spacing_nominal at ss) makes signoff sim exit 1; the table is still read from its log, and
# line_table.py fails on a missing or garbled one.
FLOP_OFFSET_PS_tt = -0.9
FLOP_SOURCE_tt = probe bench at tt: D8 early at an ITAP8 lead of -2.8 ps, late at -11.6 ps; ITAP8 6.4 ps after TAP8
FLOP_OFFSET_PS_ss = -1.0
FLOP_SOURCE_ss = probe bench at ss: D8 early at an ITAP8 lead of -4.5 ps, late at -13.0 ps; ITAP8 7.8 ps after TAP8
# The preset's time constant comes from settling runs of PRE from one PRESEL to another on the whole moltap
# with the line stopped (doc/notes/75-preset-settling.md): the worst of each corner's crossings.
PRESET_TAU_NS_tt = 18
PRESET_SOURCE_tt = settling runs at tt, 27 C, 1.2 V: 6.1 mV left 50 ns and 0.4 mV 100 ns after a VREFH to VREFL step
PRESET_TAU_NS_ss = 28
PRESET_SOURCE_ss = settling runs at ss, -40 C, 1.14 V (slowest crossing): 23.0 mV left 50 ns and 3.9 mV 100 ns after a VREFH to VREFL step
line_tables: deps netlists line-netlist
	@set -e; for c in tt ss; do \
	  signoff sim --out build/signoff/line_$$c signoff/moltap.toml line --corner $$c --samples 0 \
	    || echo "make line_tables: the line bench missed a row at $$c; its table is read from the log"; \
	  if [ $$c = tt ]; then off="$(FLOP_OFFSET_PS_tt)"; src="$(FLOP_SOURCE_tt)"; \
	    tau="$(PRESET_TAU_NS_tt)"; tsrc="$(PRESET_SOURCE_tt)"; \
	  else off="$(FLOP_OFFSET_PS_ss)"; src="$(FLOP_SOURCE_ss)"; \
	    tau="$(PRESET_TAU_NS_ss)"; tsrc="$(PRESET_SOURCE_ss)"; fi; \
	  $(PYTHON) tools/line_table.py build/signoff/line_$$c/spec/line/$$c/command.log --corner $$c \
	    --flop-offset-ps "$$off" --flop-source "$$src" --preset-tau-ns "$$tau" --preset-source "$$tsrc"; \
	done

# ---- logic: the stock OpenROAD flow to detailed routing, timed at the slow and fast corners
.PHONY: flow

flow:
	signoff sim signoff/moltap.toml flow
