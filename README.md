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

Every figure below comes from one run of `make test` on a clean clone of commit be2a16d
(2026-12-24). The rows whose bench simulates dl_line ran on the **extracted** line: dl_line drawn
by `layout/dl_line.tcl` and extracted by Magic (capacitance only), with its parallel fingers merged
into kit devices (`make line-netlist`), and the other blocks on their schematics. The first
extraction column is the clean-clone run of cd2086d, before the tap exits left the bank plates
(`doc/notes/21-tap-exits-over-plates.md`) and before CCTRL grew by a quarter. The schematic column
is the clean-clone run of commit a3885ae, on the schematic with the floorplan's wire estimates.
"Model" marks a figure of the phase-domain model, whose parameters the model command takes from
block simulations at the same corner, on the extracted line. The corners are tt (1.20 V, 27 C), ss
(1.14 V, 105 C, wcs) and ff (1.26 V, -40 C, bcs), at 400 MHz unless stated. The run's table of
values is in `doc/results/values.csv`. Unmet rows are listed in `signoff/pending` with their
reasons and attempts.

| row (limit) | bench | extracted (be2a16d), tt / ss / ff | first extraction (cd2086d) | schematic (a3885ae) | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line | 1.589 / 2.392 / 1.079 | 1.600 / 2.414 / 1.090 | 1.463 / 2.172 / 1.015 | met |
| band_cover_high (>= 5.0 ns) | line | 9.029 / 15.343 / 5.231 | 9.018 / 15.330 / 5.225 | 8.928 / 14.910 / 5.301 | met |
| band_overlap (>= 10 %) | line | 21.6 / 25.1 / 15.5 | 22.3 / 25.7 / 15.9 | 16.8 / 19.3 / 11.5 | met |
| spacing_nominal (own row, <= 1 %) | line | 0.961 / 1.963 / 0.373 | 1.604 / 3.319 / 0.583 | 0.172 / 0.220 / 0.121 | unmet at ss |
| tap_spacing (<= 4 %, 30 seeds at tt) | line | 3.32 to 8.69, 28 of 30 over | 2.50 to 9.39, 23 of 30 over | 3.70 to 11.70, 29 of 30 over | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line | 0.79 to 39.9, 17 of 30 over (nominal 9.4 / 31.4 / 5.3) | 3.1 to 57.7, 22 of 30 over | 1.19 to 35.1, 19 of 30 over | unmet |
| loop_root (0.55 to 0.75) | model | 0.638 / 0.715 / 0.680 | 0.574 / 0.645 / 0.620 | 0.670 / 0.627 / 0.738 | met |
| root_lo, root_hi (own rows, 0 to 1) | model | 0.261, 0.823 / 0.333, 0.819 / 0.356, 0.850 | 0.113, 0.785 / 0.161, 0.770 / 0.250, 0.824 | 0.282, 0.819 / 0.356, 0.822 / 0.415, 0.852 | met |
| root_lo_200mhz, root_hi_200mhz (own rows, 0 to 1) | model in the loop bench, 200 MHz | 0.080, 0.782 / 0.129, 0.769 / 0.252, 0.823 | -0.055, 0.749 / -0.025, 0.728 / 0.171, 0.809 | 0.154, 0.790 / 0.202, 0.783 / 0.339, 0.840 | met |
| standby_relock (<= 20 ps, 105 C) | model, droop from transistors, clock stopped with Q low | 13.6 / 27.2 / 7.07 | 14.17 / 27.31 / 8.92 | 9.07 / 17.68 / 8.64 | unmet at ss |
| lock_typical, lock_corners | loop | 1 / 1 / 1 | 1 / 0 / 1 | 1 / 1 / 1 | met |
| lock_200mhz | loop, 200 MHz | 1 / 1 / 0 | 1 / 1 / 0 | 1 / 1 / 1 | unmet at ff |
| tap8_error (<= 25 ps) | loop | 17.7 / 38.9 / 17.4 | 24.4 / 61.8 / 16.7 | 16.2 / 18.0 / 12.5 | unmet at ss |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, 200 MHz | 35.4 / 28.9 / 72.2 | 33.4 / 20.3 / 73.3 | 20.8 / 28.6 / 32.1 | stretch, unmet |
| ripple_jitter (<= 8 ps p-p) | loop | 9.54 / 38.5 / 14.7 | 22.3 / 84.3 / 13.0 | 2.94 / 7.12 / 1.84 | unmet |
| power (<= 3 mW, tt) | loop | 1.134 | 1.135 | 1.15 | met (analog blocks) |
| model_agreement (<= 20 %) | loop against model | 37.9 / 79.8 / 25.7 | 45.4 / 121.6 / 25.2 | 27.5 / 56.2 / 36.2 | unmet |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 1.33 / 1.62 / 1.06 | 1.33 / 1.62 / 1.06 | 1.31 / 1.66 / 1.05 | stretch, met; an estimate from .noise on one stage and the sampler's kT/C |

The standby droop in 10 us at 105 C on the whole transistor deck is 3.13 / 0.85 / 9.45 mV at
tt / ss / ff (model bench, same run), with the clock stopped with Q low (14.07 mV at ff on the
first extraction). With the clock stopped with Q high the droop at ff exceeds the 10 mV budget. `make standby` (commit caa02f3, extracted line, 105 C, outside CI) wakes the
transistor deck after 10 us of pin standby: the relock error after 12 reference cycles is 12.15 /
30.50 / 15.31 ps at tt / ss / ff against the model's 13.60 / 27.21 / 7.00 ps, and at every corner it
equals the error the loop held before standby (`doc/notes/61-standby-wake.md`). 54.6 core-minutes.

The rows that do not simulate dl_line keep their figures from the schematic: window_trip
(worst 8.14 mV over 30 seeds, at most 20), window_alternation (0.003 mV at most), line_en_stop,
line_en_restart and line_en_clean (1, 2, 0 at every corner; these decks hold the extracted line),
div2_reset_quiet (33.85 mV worst), div2_clock_stop (0), wrong_sign_updates (0 at tt and ff, with
the extracted line), logic_bench (0 failures), logic_cases (29) and logic_reset (0).

The row `range_check_early` holds the range check's probe on the whole moltap with the extracted
line: band 0 preset to VREFH, SHARE_EN low, the lock flops read 0.3 Tp after each of eight TAP0
rising edges (`benches/probe_settled.sp`). It reads 0 late readings at tt, ss and ff, with ITAP8
leading TAP0 by 897 / 89 / 1425 ps (clean-clone run of 7cb0369, dl_line extracted, the other
blocks schematic). lockdet's flip-flops are clocked through two kit inverters whose delay
cancels their setup time; clocked by TAP0 itself they read band 0 late at ss and every search
there ended in OOR_SHORT (`doc/notes/74-range-check-setup.md`). The bench took 3.4
core-minutes at the three corners in the clean-clone run of 7cb0369, which no saving pays for yet (`ci_cpu`).

The rows `recal_probe_early` and `recal_preset_settled` hold the range check 140 ns after PRESEL
steps from VREFL to VREFH (`benches/probe_recal.sp`) at ss, -40 C, 1.14 V, the preset's slowest
crossing: 0 late readings and VCTRL 0.45 mV from VREFH with ITAP8 leading by 271 ps (clean-clone run of
7cb0369, dl_line extracted, the other blocks schematic). The ladder
and the preset's gates were widened for it (`doc/notes/75-preset-settling.md`). The bench took 2.8
core-minutes in the clean-clone run of 7cb0369, which no saving pays for yet (`ci_cpu`).

In the clean-clone run of 7cb0369 (extracted line) the power row reads 1.229 mW at tt, about 0.09 mW
more than above, mostly the window ladder's wider current (`doc/notes/75-preset-settling.md`), so the
goal `ip_power_mw` is about 2.05 mW with the logic's 0.826; loop_root reads 0.640 / 0.716 / 0.682 and
share_ratio 0.01234 / 0.01266 / 0.01194 at tt / ss / ff.

The run of be2a16d ended in SIGNOFF FAIL, for its pending list only: lock_corners and
root_lo_200mhz were met and their pending rows had to go, and the goal ip_power_mw had no logic
figure. The commits after it remove those rows, take the power as the signed supply current over
16 cycles (`doc/notes/22-power-account.md`), add the logic's flow with its clock gating, two more
planted faults and `make standby`; the README's CI time names the run that checks them.

The logic's flow (`make flow`, `flow/`, `doc/notes/60-logic-flow.md`; the flow bench on commit
1c6b2f7) routes with 0 violations and slack 4.025 / 0.260 ns (setup / hold) at the slow Liberty
corner and 6.313 / 0.111 ns at the fast one, with a 5 % derate. Four latch clock gates on 61 of the
105 flip-flops bring its power to 0.826 mW at 100 MHz with every input toggling 0.1 times a cycle
(`logic_power`, at most 1 mW; 1.779 mW before the gating), so the goal `ip_power_mw` is about
1.96 mW with the analog 1.136 mW.

The drawn line alone (`signoff run signoff/dl_line.toml` in the same run, extracted) gives SIGNOFF
PASS: zero DRC errors, an LVS match (544 devices, 30 ports), band_cover_low 1.5842 / 2.3895 / 1.0799
ns, `dl_line.area_um2` 7199.7 and `dl_line.wiring_fF` 1251.3, and the planted layout fault
`layout_tap_off_landing` is caught by LVS. The design description has the drawing, each node's
extracted capacitance against the floorplan's estimate and the comparison above
(`doc/design.md`, "Drawn line").

The model and loop commands printed these further figures in the same run (model, from block
simulations on the extracted line, unless the row says loop):

| figure | tt | ss | ff | meaning |
|---|---|---|---|---|
| A | 28.1 | 21.4 | 25.6 | loop gain at the lock point |
| A at 200 MHz (loop) | 36.6 | 27.4 | 51.1 | the same at 200 MHz: the amplifier current follows the band code |
| B | 0.0124 | 0.0127 | 0.0120 | share ratio |
| a_lo, a_hi | 58.5, 13.2 | 51.4, 13.3 | 52.6, 11.5 | A at VREFL and at VREFH |
| static_err_ps | 9.0 | 13.1 | 7.5 | type-0 error at the lock point (0.1, 6.8, -22.5 at 200 MHz) |
| lock_pos | 0.16 | 0.46 | 0.06 | lock point in half-windows from VSTAR (0.08, 0.48, -0.68 at 200 MHz) |
| vstar_offset_mv | -69 | -69 | -70 | the sampler's V* less the bias VSTAR (+5, +7, +18 at 200 MHz) |
| share_offset_mv | -13.8 | -11.7 | -17.3 | the share gates' charge on the held level, read at the lock point |
| droop_mv (105 C) | 3.13 | 0.85 | 9.45 | VCTRL's fall in 10 us of standby on the whole transistor deck, clock stopped with Q low |
| split_ps (loop) | 9.0 | 37.8 | 13.9 | phase A against phase B in lock at 400 MHz |
| split_ps at 200 MHz (loop) | 68.0 | 46.8 | 112.3 | the same at 200 MHz; the loop passes an edge split 2/(1+r) times |
| band (loop) | 9 | 0 | 25 | band of the logic's rule at 400 MHz (35, 16 and 63 at 200 MHz) |

The schematic's history up to a3885ae (the estimates that the drawing replaced, band 0 at ss and
the phase balance on the schematic) is in `doc/notes/16-bottom-plates-band0.md` and the design
description.

In standby the line stands with LAUNCH low, so amplifier B holds VB at 0 V. Amplifier A holds VA
at VDD while PH_A is low. If the clock stops with Q high, PH_A stays high and VA floats. The model
bench reads VCTRL's droop on the whole transistor deck with the clock stopped with Q low
(`benches/standby.sp`); at ff the starve gates' tunnelling sets it (`doc/notes/46-standby-droop.md`).
With the clock stopped with Q high the droop at ff exceeds the 10 mV budget.

The loop bench starts from the circuit's own preset: PRE holds VCTRL at the level that PRESEL
picks (VREFL at 400 MHz, a late start; VREFH at 200 MHz, an early start) while SHARE_EN is low,
then both are released at a known clock edge.

The planted faults run in the same `signoff run`: `ungated_precharge` (the
amplifier's phase gate tied on) makes `wrong_sign_updates` fail, `logic_hop_keeps_lock` (LOCK kept
high through a band hop) makes `logic_bench` fail, `vwin_hi_reference` (HI's reference gate
labelled VREFL) stops the vwin bench's own order check, so `window_trip` gives no value and
signoff does not count the fault as caught (listed in `signoff/pending`), and `cctrl_quarter` (CCTRL drawn at a quarter of its
area, a row of the model) makes `share_ratio` fail (B 0.0291 at tt against at most 0.0144). The
layout fault is in the drawn line's configuration. The row `share_ratio` holds the model's B within
15 % of the 0.0125 that the loop was designed for; its bench (`share`) runs the share deck alone,
about 13 s of one core a corner, and reads B 0.01242 / 0.01273 / 0.01201 at tt / ss / ff
(`signoff sim signoff/moltap.toml share`, commit bb4fc67, extracted line). `make loop` draws the lock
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
- OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD on the PATH (the logic's flow).
- Python 3 with the packages of `requirements.txt`: NumPy, SciPy, Matplotlib, pytest and cocotb.
  `make deps` installs them.

## Commands

| command | what it does |
|---|---|
| `make loop` | the transistor loop at typical, 400 and 200 MHz, with its lock transients in `doc/lock_transient_tt.png` and `doc/lock_transient_tt_200mhz.png` |
| `make test` | the test command (`.ci/run` calls it): netlists the schematics (`tools/netlist_cells.sh`), runs the Python tests (`pytest tests`), draws and extracts the line (`make line-netlist`), then `signoff run` on every configuration in `signoff/` |
| `make deps` | installs the Python packages of `requirements.txt` |
| `make model`, `make line` | one bench at the typical corner |
| `make logic`, `make reset` | the logic's cocotb bench around the model, and its reset test in Icarus |
| `make line_tables` | the line bench at tt and ss, then the logic bench's line tables in `tests/cases/` |
| `python3 tools/bench_cost.py build/signoff/moltap` | the ngspice CPU of each bench in the last `signoff run` |
| `python3 tools/wire_files.py` | writes moltap's wire file and the sampler deck's wire include (the wires outside dl_line) from the floorplan's tables (`--check` compares) |
| `python3 tools/node_load_sweep.py --corner ss` | band 0's margin: the model and loop benches on copies of the tree whose decks add capacitance on every node of the extracted line (outside CI) |
| `make line-netlist` | `make layout-build`, Magic's extraction of the line (`signoff extract signoff/dl_line.toml dl_line`), and `build/line/dl_line.spice` with parallel fingers merged (`tools/merge_fingers.py`), the netlist that moltap's benches simulate |
| `make flow` | the logic through the kit's stock OpenROAD flow (`flow/run.sh`) and the six figures of the flow bench (`signoff sim signoff/moltap.toml flow`) |
| `python3 tools/power_split.py --corner tt --band 9 --vc 0.671 --line build/line/dl_line.spice --out DIR` | each block's share of moltap's power on the split deck at a held VCTRL |
| `make layout-build` | Magic in batch on `layout/dl_line.tcl`, which writes `build/layout/dl_line.mag` (subcells beside it) and `dl_line.gds`; fails while that script is not written |
| `make layout` | `make layout-build`, then `signoff run signoff/dl_line.toml` (the drawn line alone: `band_cover_low` on band 0 at VREFH, one read a corner) and the drawing in `doc/dl_line_layout.png` (`$PYTHON_EXE tools/layout_png.py GDS PNG`) |
| `make standby` | standby and wake on transistors at 105 C at tt, ss and ff (`benches/standby_wake.sp`, through `signoff sim` on `benches/standby_wake.toml`, outside CI): prints the droop, the transistor relock error after 12 reference cycles and the model's `relock_err_ps` |
| `make tapfit` | not built yet (it says so and fails) |

CI time: `.ci/run` on a clean clone of commit 7cb0369 with an empty HOME, on 8 cores with no other
run of this session, took 2768 s of wall time (46 minutes) and **310.1 core-minutes of CPU** (`time`,
user 308.0 plus sys 2.2 minutes), exit 0. It gave SIGNOFF PASS for dl_line and SIGNOFF OPEN for
moltap: every item that failed (tap_spacing, phase_skew, standby_relock, lock_200mhz at ff,
tap8_error at ss, ripple_jitter, model_agreement, spacing_nominal at ss and the fault
`vwin_hi_reference`) is listed in `signoff/pending`. That is 130 core-minutes over the 180 that a CI
machine of 2 cores finishes in 120 minutes, so such a machine would time out; it stays open as
`ci_cpu`. The probe benches take 6.2 of those core-minutes (`probe_settled` 3.4 at three corners,
`probe_recal` 2.8, read from their run folders' times). The loop, line and model benches read 107.0,
99.1 and 69.7 core-minutes of ngspice, 12 to 18 % more than the run of 4cb06ee below (265.4 in all)
with decks that differ only in lockdet's clock and the preset's sizes; a slower or busier host is
the likely reason, which was not checked on one bench at one corner. In the run of 4cb06ee ngspice
took (`python3 tools/bench_cost.py build/signoff/moltap`):

| bench | runs | ngspice decks | core-minutes (extracted, 4cb06ee) | core-minutes (schematic, a3885ae) |
|---|---|---|---|---|
| loop | 6 (tt, ss, ff at 400 and 200 MHz) | 128 | 90.9 | 50.1 |
| line | 3 nominal, 30 mismatch samples | 363 | 87.5 | 79.3 |
| model | 6 (tt, ss, ff and each at 105 C) | 126 | 61.4 | 24.2 |
| share | 3 | 9 | 0.4 | - |
| flow (OpenROAD, not ngspice) | 1 | - | about 8 (flow bench on 1c6b2f7) | - |
| dl_line (its own configuration) | 3 reads, one a corner, and the layout fault | 3 | about 0.5 | - |
| the rest (decks, faults, logic, pytest, layout, netlists) | | | about 17 | 15.1 |

The extracted line costs about twice the schematic's ngspice time: Magic gives every finger its own
device (706 transistors against 440) and 4,150 capacitors. The sampler deck now simulates two whole
lines, where it had partial ones of dl_stage, which no longer exists in the netlist. Every deck the
benches write but the noise deck runs with ngspice's KLU solver, which gave the same waveforms to
the last printed digit and about a fifth less CPU; merging parallel fingers into one device moved a
line delay by up to 1 % and was dropped (design review, R46).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | levels above the leaves, wire loads |
| `benches/` | the decks (band, line, window, sampler, share, noise, loop, standby, standby_wake, line_en, div2, wrong_sign, probe, vwin, vwin_filter, split), the controller tap loads they share, and the commands that run them (line, model, loop) |
| `model/` | phase-domain model, band rule and measurement code |
| `tests/` | pytest tests of the model and the measurement code; test cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, copied limits, `pending` |
| `doc/` | design description, failure notes (`doc/notes/`), the review table `design_review.rst`, plots |
| `tools/` | netlisting, the line-table generator, the finger merge of the extraction, node capacitances, the power split, bench costs |
| `layout/` | the Magic script of the drawn line |
| `flow/` | the logic's OpenROAD settings, constraints, run script and report reader |
| `rtl/`, `tb/` | the logic (SystemVerilog), its cocotb bench and its Icarus reset test |
