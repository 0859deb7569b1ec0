# moltap

moltap is a synchronous delay-locked line for the command and strobe timing of a DRAM controller,
on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 105 C). It locks an eight-stage
current-starved line to one period Tp of a 200-400 MHz clock and gives edges at Tp/8.

## Set-up

You need the tools listed under "Tools this project needs" and the IHP SG13G2 kit. Point
`PDK_ROOT` at the folder that holds `ihp-sg13g2`, then run the main job and the tests:

```
export PDK_ROOT=<folder that holds ihp-sg13g2>
make loop
make test
```

`make loop` runs the closed loop on transistors at the typical corner, at 400 MHz and at 200 MHz
side by side on two cores (about 12 minutes). It names each stage of the bench as it starts, ends
with one line that says whether the loop locked and gives its last-tap error and ripple at each
frequency, and draws the lock transients into `doc/lock_transient_tt.png` (400 MHz) and
`doc/lock_transient_tt_200mhz.png`. `make test` runs the tests and the sign-off. Both
first run `make deps`, which installs the Python packages of `requirements.txt` (cocotb
included) with pip. If your Python refuses to install packages for the whole system, create and
activate a virtual environment first (`python3 -m venv FOLDER`, then `. FOLDER/bin/activate`).
Both commands stop with a message when `PDK_ROOT` is not set.

## Product

The loop is a sampling phase detector with a charge-sharing filter after M. Bazes, "A Novel
Precision MOS Synchronous Delay Line", IEEE JSSC SC-20(6), 1985. The clock is divided by two and
the line is launched on alternate phases. The line's end is sampled through a NOR amplifier onto
CRA or CRB, which then shares its charge with the control capacitance CCTRL, so each reference
cycle moves VCTRL by a fixed fraction of the error.

Every analog block is a transistor schematic, and the closed loop on transistors locks at tt,
ss and ff at 400 MHz (schematic, see Results). Each amplifier's pull-up is gated by its own phase,
so a fast line never precharges a sharing CR, and the launch is balanced for TAP0's duty. The
logic (`rtl/`) runs the start-up search, centring, lock detection, band hops, standby and the
registers, and its cocotb bench closes its loops around the phase-domain model. The amplifiers'
ramp current follows the band code and the line's starve current, so the loop's gain stays
within 1.4 times from 2.5 to 5 ns. The window on V*, the mismatch sizing, the layout, the tap fit
and the logic's flow are not built yet. Every row that is not met and every part that is not built is listed,
with its figure and reason, in `signoff/pending`. How the blocks work is described in
`doc/design.md` (the logic in `doc/logic.md`), and the faults found in the plan and in the first
loop, with their fixes and status, are in `doc/design_review.rst`.

## Block diagram

```
CLK_IN -ref_buf- CLK -+- div2 (TSPC) - Q,QB - phase_gen: launch re-time on CLK rising, STBY/LINE_EN - LAUNCH
                      |        `- div2 - CLK_LOGIC (CLK/4)                                         |
                      |                                                                            v
                      |   VCTRL == nmos starve gates ==> dl_line: 2 pre-stages + 8 x dl_stage + dummy 9th,
                      |   bias: VBP (rppd), IAMP (band   each stage two starved inverters + cap_cmim band
                      |   code), VREFH/VSTAR/VREFL/PREV  bank B0..B5; two tap_buf on every node (TAPn to
                      |                                  the controller, ITAPn inside); tap_split on ITAP0, ITAP8
                      |
                      |   hold path: ITAP0 - tap_split - pd_amp (replica RA, RB) - phase_gen - TRK_A/TRK_B
                      |   data path: ITAP8 - tap_split - pd_amp A/B (CR is the amp's own load, TRK opens its hold switch)
                      |                                    `- cs_filter: CRA, CRB share onto CCTRL (SHR_A/SHR_B) - VCTRL
                      `- lockdet: kit flip-flops clocked by TAP0 sample ITAP4, ITAP7, ITAP8, ITAP9 -> D4 D7 D8 D9
                          vwin: VCTRL (rppd/cap_cmim filter) against VREFH/VREFL, 10 mV hysteresis -> HI LO
```

The band bank has six bits (B0..B5, 64 bands), so that the bands cover 2.5 to 5.0 ns at every
corner (`doc/notes/13-six-bit-bank.md`). dl_line is drawn (`layout/dl_line.tcl`), and every moltap
bench simulates it as Magic extracts it, wires and bottom plates included. The wires outside the
line are estimated from the floorplan; `tools/wire_files.py` writes moltap's wire file and the
sampler deck's from those tables (`doc/design.md`, "Wire estimates").

Leaf cells are xschem schematics in `cells/`, one block a file, with the reason for each size
beside the device. `dl_line` (the schematic that the drawing matches) and the top `moltap` are
hand-written SPICE in `spice/`; moltap's estimated wire loads are in their own file.

## Results

Every figure below comes from one run of `make test` (`signoff run signoff/moltap.toml`) on a
clean clone of commit a3885ae (2026-12-23), on the **schematic** (xschem netlists of the leaf cells
with the hand-written levels, their wire loads and the band bank's bottom plates, estimated from
the floorplan in `doc/design.md`; no layout exists yet). "Model" marks a figure of the
phase-domain model, whose parameters the model command takes from schematic block simulations at
the same corner. The corners are tt (1.20 V, 27 C), ss (1.14 V, 105 C, wcs) and ff (1.26 V, -40 C,
bcs), at 400 MHz unless stated. The run's table of values is in `doc/results/values.csv`. Unmet
rows are listed in `signoff/pending` with their reasons.

| row (limit) | bench, source | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line, schematic | 1.463 | 2.172 | 1.015 | met |
| band_cover_high (>= 5.0 ns) | line, schematic | 8.928 | 14.910 | 5.301 | met |
| band_overlap (>= 10 %) | line, schematic | 16.8 | 19.3 | 11.5 | met |
| spacing_nominal (own row, <= 1 %) | line, schematic | 0.172 | 0.220 | 0.121 | met |
| tap_spacing (<= 4 %, 30 seeds at tt) | line, schematic | 0.172 nominal, 3.70-11.70 over seeds (29 of 30 over 4 %) | | | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line, schematic | 1.83 nominal, 1.19-35.1 over seeds (19 of 30 over 10 ps, rms 17.4 ps) | | | unmet |
| loop_root (0.55-0.75) | model | 0.670 | 0.627 | 0.738 | met |
| root_lo, root_hi (own rows, 0-1) | model | 0.282, 0.819 | 0.356, 0.822 | 0.415, 0.852 | met |
| root_lo_200mhz, root_hi_200mhz (own rows, 0-1) | model in the loop bench, 200 MHz | 0.154, 0.790 | 0.202, 0.783 | 0.339, 0.840 | met |
| standby_relock (<= 20 ps, 105 C) | model, with the droop from transistors | 9.07 | 17.68 | 8.64 | met |
| lock_typical (locked) | loop, schematic | 1 | | | met |
| lock_corners (locked) | loop, schematic | 1 | 1 | 1 | met |
| lock_200mhz (locked, 200 MHz) | loop, schematic | 1 | 1 | 1 | met |
| tap8_error (<= 25 ps) | loop, schematic | 16.2 | 18.0 | 12.5 | met |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, schematic | 20.8 | 28.6 | 32.1 | stretch, unmet at ss and ff |
| ripple_jitter (<= 8 ps p-p) | loop, schematic | 2.94 | 7.12 | 1.84 | met |
| power (<= 3 mW, tt) | loop, schematic | 1.15 | | | met (analog blocks; the logic's power needs its flow) |
| model_agreement (<= 20 %) | loop against model | 27.5 | 56.2 | 36.2 | unmet |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 1.31 | 1.66 | 1.05 | stretch, met; an estimate from .noise on one stage and the sampler's kT/C, not a simulation of noise |
| logic_bench (0 failures) | logic, model | 0 failures | | | met |
| logic_cases (>= 8) | logic, model | 29 | | | met |
| logic_reset (0 unknown outputs) | reset, RTL | 0 | | | met |
| logic flow rows | - | not built | | | pending |
| window_trip (own row, <= 20 mV, 30 seeds at tt) | vwin, schematic | 1.14-8.14 over seeds | | | met |
| window_alternation (own row, +-1 mV) | vwin_filter, schematic | 0.000 | -0.000 | 0.003 | met |
| line_en_stop (own row, <= 2 edges) | line_en, schematic | 1 | 1 | 1 | met |
| line_en_restart (own row, <= 2 edges) | line_en, schematic | 2 | 2 | 2 | met |
| line_en_clean (own row, 0) | line_en, schematic | 0 | 0 | 0 | met |
| div2_reset_quiet (own row, <= 60 mV) | div2, schematic | 26.7 | 23.0 | 33.9 | met |
| div2_clock_stop (own row, 0 runts, 105 C) | div2, schematic | 0 | 0 | 0 | met |
| wrong_sign_updates (own row, 0, tt and ff) | wrong_sign, schematic | 0 | | 0 | met |

The model and loop commands print these further figures in the same run (model, from schematic
block simulations, unless the row says loop):

| figure | tt | ss | ff | meaning |
|---|---|---|---|---|
| A | 22.1 | 24.2 | 18.1 | loop gain at the lock point |
| A at 200 MHz (loop) | 30.2 | 24.7 | 33.3 | the same at 200 MHz: the amplifier current follows the band code |
| B | 0.0143 | 0.0148 | 0.0137 | share ratio |
| a_lo, a_hi | 49.2, 11.6 | 42.5, 11.0 | 41.7, 9.8 | A at VREFL and at VREFH |
| static_err_ps | 9.1 | 10.3 | 7.5 | type-0 error at the lock point (-0.6, 1.7, -16.9 at 200 MHz) |
| lock_pos | 0.24 | 0.00 | 0.17 | lock point in half-windows from VSTAR (0.01, 0.19, -0.47 at 200 MHz) |
| vstar_offset_mv | -81 | -75 | -72 | the sampler's V* less the bias VSTAR (+3, +6, +22 at 200 MHz) |
| share_offset_mv | -14.1 | -10.9 | -17.7 | the share gates' charge on the held level, read at the lock point |
| droop_mv (105 C) | 2.47 | 0.36 | 11.90 | VCTRL's fall in 10 us of standby on the whole transistor deck |
| split_ps (loop) | 2.35 | 6.74 | 0.93 | phase A against phase B in lock at 400 MHz |
| split_ps at 200 MHz (loop) | 38.7 | 56.7 | 44.0 | the same at 200 MHz; the loop passes an edge split 2/(1+r) times |
| band (loop) | 11 | 1 | 26 | band of the logic's rule at 400 MHz (35, 17 and 63 at 200 MHz) |

Since the previous clean-clone run (1d3c7ea) the schematic carries what the drawing will: M is
estimated and loaded like OUT, every estimate that crosses dl_line's edge is split there, and each
off bit's floating bottom plate carries its capacitance from the kit's Magic rules, about 4.3 fF a
node in band 0 (`doc/design.md`, "Wire estimates" and "Bottom plates"). The plates slowed band 0 at
ss by 15 %, so dl_stage lost its fixed capacitors and its starve nmos became 5.5 x 0.457 um at the
same gate area on VCTRL, VBP comes from 30 squares, each dummy buffer on M has an output stage sized
for the balance of the two phases, and the amplifiers' replica follows the starve device's W/L
(`doc/notes/16-bottom-plates-band0.md`, which records each attempt). At ss the rule now centres on
band 1. Band 0's margin at ss against added capacitance on every node is 2 % of slow-down to the
first miss of standby_relock and about 8.5 % to the last, under the 14 % that twice the expected
extraction asks for (`doc/design.md`, "Band 0 at ss"; `band0_margin` in `signoff/pending`). At
200 MHz and ff the rule takes the top band, 0.47 half-windows below VSTAR, and the tap8 error there
(32.1 ps, stretch) is mostly that static error.

In standby the line stands with LAUNCH low, so amplifier A holds VA at VDD and amplifier B holds VB
at 0 V. The model bench reads VCTRL's droop in that state on the whole transistor deck
(`benches/standby.sp`); at ff the starve gates' tunnelling sets it, and it exceeds the 10 mV budget
by 1.90 mV (`standby_droop` in `signoff/pending`, `doc/notes/46-standby-droop.md`).

The loop bench starts from the circuit's own preset: PRE holds VCTRL at the level that PRESEL
picks (VREFL at 400 MHz, a late start; VREFH at 200 MHz, an early start) while SHARE_EN is low,
then both are released at a known clock edge.

The planted faults run in the same `signoff run`, and both are caught: `ungated_precharge` (the
amplifier's phase gate tied on) makes `wrong_sign_updates` fail, and `logic_hop_keeps_lock`
(LOCK kept high through a band hop) makes `logic_bench` fail. `make loop` draws the lock
transient at tt in `doc/lock_transient_tt.png` and `doc/lock_transient_tt_200mhz.png` (the committed
plots come from `make loop` on commit c463196, schematic, before the floorplan's wire estimates).

## Tools this project needs

- `signoff`, the project's sign-off command (`signoff help`). `make test` ends with `signoff
  run` on each configuration in `signoff/`. Only its last line **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice with the kit's OSDI models.
- xschem with the kit's xschemrc (netlisting of the leaf cells).
- Magic with the kit's magicrc (the drawn line), and a Python with KLayout's `klayout` module, named by
  `PYTHON_EXE` (`tools/layout_png.py` and its test).
- Icarus Verilog, for the logic's reset test and its cocotb bench.
- IHP's SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with the packages of `requirements.txt`: NumPy, SciPy, Matplotlib, pytest and cocotb.
  `make deps` installs them.

## Commands

| command | what it does |
|---|---|
| `make loop` | the transistor loop at typical, 400 and 200 MHz, with its lock transients in `doc/lock_transient_tt.png` and `doc/lock_transient_tt_200mhz.png` |
| `make test` | the test command (`.ci/run` calls it): netlists the schematics (`tools/netlist_cells.sh`), runs the Python tests (`pytest tests`), draws the line (`make layout-build`), then `signoff run` on every configuration in `signoff/` |
| `make deps` | installs the Python packages of `requirements.txt` |
| `make model`, `make line` | one bench at the typical corner |
| `make logic`, `make reset` | the logic's cocotb bench around the model, and its reset test in Icarus |
| `make line_tables` | the line bench at tt and ss, then the logic bench's line tables in `tests/cases/` |
| `python3 tools/bench_cost.py build/signoff/moltap` | the ngspice CPU of each bench in the last `signoff run` |
| `python3 tools/wire_files.py` | writes moltap's wire file and the sampler deck's wire include (the wires outside dl_line) from the floorplan's tables (`--check` compares) |
| `python3 tools/node_load_sweep.py --corner ss` | band 0's margin: the model and loop benches on copies of the tree whose decks add capacitance on every node of the extracted line (outside CI) |
| `make layout-build` | Magic in batch on `layout/dl_line.tcl`, which writes `build/layout/dl_line.mag` (subcells beside it) and `dl_line.gds`; fails while that script is not written |
| `make layout` | `make layout-build`, then `signoff run signoff/dl_line.toml` (the drawn line alone: `band_cover_low` on band 0 at VREFH, one read a corner) and the drawing in `doc/dl_line_layout.png` (`$PYTHON_EXE tools/layout_png.py GDS PNG`) |
| `make standby`, `make tapfit` | not built yet (they say so and fail) |

CI time: `.ci/run` on a clean clone of commit a3885ae with an empty HOME took 1810 s of wall time
on 8 cores (30 minutes; verdict SIGNOFF OPEN, exit 0) and **168.7 core-minutes of CPU** (`time`,
user 167.4 plus sys 1.3 minutes). A margin sweep of four model and loop runs (`tools/node_load_sweep.py`)
shared the machine for most of that run, which lengthened its wall time. A second clean-clone run,
of commit b653cdb (the same circuit, documents only since) with nothing beside it, gave identical
figures in 1423 s and **173.7** core-minutes (user 172.4 plus sys 1.3). The earlier clean-clone
runs took 147.7 (1d3c7ea), 153.7 (10eba75), 158.5 (787203a) and 191.9 core-minutes (3c3d449) with
identical figures among those four, so expect about 20 % between runs. The aim for a CI machine of
2 cores is 180 core-minutes; both figures are under it, but over the 150 that the steps still to come
(the drawn line, the tap fit, the flow and two faults) need, and that stays listed as `ci_cpu` in
`signoff/pending`. In the run of a3885ae ngspice took (`python3 tools/bench_cost.py
build/signoff/moltap`):

| bench | runs | ngspice decks | core-minutes |
|---|---|---|---|
| line | 3 nominal, 30 mismatch samples | 365 | 79.3 |
| loop | 6 (tt, ss, ff at 400 and 200 MHz) | 127 | 50.1 |
| model | 6 (tt, ss, ff and each at 105 C; ss runs twice, once for each row) | 125 | 24.2 |
| div2, wrong_sign, vwin, vwin_filter, line_en, the two planted faults, logic, reset, pytest, netlists | | | 15.1 (the rest of the 168.7) |

The line-alone reads, which the line, model and loop benches share, now infer band 0 at VREFH where
band 0 is early at VREFL and stop once their last edge is through TAP8 where the readings before
bound its delay; every figure stays to the last printed digit, and the cut is about 8 to 11
core-minutes a run (`doc/notes/48-ci-savings.md`). No cut in the loop bench's model decks kept its
figures within their resolution. ngspice's total rose from 133.4 core-minutes on 1d3c7ea to 153.6,
with the line's 132 bottom-plate capacitors and the shared machine; the rise has not been
attributed bench by bench.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | levels above the leaves, wire loads |
| `benches/` | the decks (band, line, window, sampler, share, noise, loop, standby, line_en, div2, wrong_sign, vwin, vwin_filter, split), the controller tap loads they share, and the commands that run them (line, model, loop) |
| `model/` | phase-domain model, band rule and measurement code |
| `tests/` | pytest tests of the model and the measurement code; test cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, copied limits, `pending` |
| `doc/` | design description, failure notes (`doc/notes/`), the review table `design_review.rst`, plots |
| `tools/` | netlisting, the line-table generator |
| `rtl/`, `tb/` | the logic (SystemVerilog), its cocotb bench and its Icarus reset test |
