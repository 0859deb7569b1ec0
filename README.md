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
registers, and its cocotb bench closes its loops around the phase-domain model. The window on V*, the
amplifier current that follows the band code, the mismatch sizing, the layout, the tap fit and
the logic's flow are not built yet. Every row that is not met and every part that is not built is listed,
with its figure and reason, in `signoff/pending`. How the blocks work is described in
`doc/design.md` (the logic in `doc/logic.md`), and the faults found in the plan and in the first
loop, with their fixes and status, are in `doc/design_review.rst`.

## Block diagram

```
CLK_IN -ref_buf- CLK -+- div2 (TSPC) - Q,QB - phase_gen: launch re-time on CLK rising, STBY/LINE_EN - LAUNCH
                      |        `- div2 - CLK_LOGIC (CLK/4)                                         |
                      |                                                                            v
                      |   VCTRL == nmos starve gates ==> dl_line: 2 pre-stages + 8 x dl_stage + dummy 9th,
                      |   bias (rppd): VBP, IAMP,        each stage two starved inverters + cap_cmim band
                      |   VREFH/VSTAR/VREFL/PREV         bank B0..B5; two tap_buf on every node (TAPn to
                      |                                  the controller, ITAPn inside); tap_split on ITAP0, ITAP8
                      |
                      |   hold path: ITAP0 - tap_split - pd_amp (replica RA, RB) - phase_gen - TRK_A/TRK_B
                      |   data path: ITAP8 - tap_split - pd_amp A/B (CR is the amp's own load, TRK opens its hold switch)
                      |                                    `- cs_filter: CRA, CRB share onto CCTRL (SHR_A/SHR_B) - VCTRL
                      `- lockdet: kit flip-flops clocked by TAP0 sample ITAP4, ITAP7, ITAP8, ITAP9 -> D4 D7 D8 D9
                          vwin: VCTRL (rppd/cap_cmim filter) against VREFH/VREFL, 10 mV hysteresis -> HI LO
```

The band bank has six bits (B0..B5, 64 bands) and a fixed capacitor on each node, so that the
bands cover 2.5 to 5.0 ns at every corner (`doc/notes/13-six-bit-bank.md`).

Leaf cells are xschem schematics in `cells/`, one block a file, with the reason for each size
beside the device. `dl_line` and the top `moltap` are hand-written SPICE in `spice/`, with
estimated wire loads in their own files.

## Results

Every figure below comes from one run of `make test` (`signoff run signoff/moltap.toml`) on a
clean clone of commit f42b2a7 (2026-12-23), on the **schematic** (xschem netlists of the leaf cells with the
hand-written levels and their estimated wire loads; no layout exists yet). "Model" marks a figure
of the phase-domain model, whose parameters the model command takes from schematic block
simulations at the same corner. The corners are tt (1.20 V, 27 C), ss (1.14 V, 105 C, wcs) and
ff (1.26 V, -40 C, bcs), at 400 MHz unless stated. The run's table of values is in
`doc/results/values.csv`. Unmet rows are listed in `signoff/pending` with their reasons.

| row (limit) | bench, source | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line, schematic | 1.503 | 2.280 | 1.023 | met |
| band_cover_high (>= 5.0 ns) | line, schematic | 10.002 | 16.854 | 5.890 | met |
| band_overlap (>= 10 %) | line, schematic | 18.1 | 21.3 | 12.9 | met |
| spacing_nominal (own row, <= 1 %) | line, schematic | 0.252 | 0.382 | 0.155 | met |
| tap_spacing (<= 4 %, 30 seeds at tt) | line, schematic | 0.252 nominal, 3.32-10.45 over seeds (24 of 30 over 4 %) | | | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line, schematic | 0.37 nominal, 0.62-58.9 over seeds (17 of 30 over 10 ps, rms 23.8 ps) | | | unmet |
| loop_root (0.55-0.75) | model | 0.641 | 0.630 | 0.660 | met |
| standby_relock (<= 20 ps, 105 C) | model | 6.63 | 12.56 | 15.12 | met |
| lock_typical (locked) | loop, schematic | 1 | | | met |
| lock_corners (locked) | loop, schematic | 1 | 1 | 1 | met |
| lock_200mhz (locked, 200 MHz) | loop, schematic | 1 | 1 | 1 | met |
| tap8_error (<= 25 ps) | loop, schematic | 17.3 | 15.5 | 13.9 | met |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, schematic | 32.1 | 42.1 | 19.1 | stretch, unmet at tt and ss |
| ripple_jitter (<= 8 ps p-p) | loop, schematic | 3.61 | 1.72 | 0.12 | met |
| power (<= 3 mW, tt) | loop, schematic | 0.96 | | | met (analog blocks; the logic's power needs its flow) |
| model_agreement (<= 20 %) | loop against model | 68.0 | 97.4 | 59.3 | unmet |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 1.29 | 1.60 | 1.04 | stretch, met; an estimate from .noise on one stage and the sampler's kT/C, not a simulation of noise |
| logic_bench (0 failures) | logic, model | 0 failures | | | met |
| logic_cases (>= 8) | logic, model | 24 | | | met |
| logic_reset (0 unknown outputs) | reset, RTL | 0 | | | met |
| logic flow rows | - | not built | | | pending |
| div2_reset_quiet (own row, <= 60 mV) | div2, schematic | 26.7 | 23.0 | 33.9 | met |
| div2_clock_stop (own row, 0 runts, 105 C) | div2, schematic | 0 | 0 | 0 | met |
| wrong_sign_updates (own row, 0, tt and ff) | wrong_sign, schematic | 0 | | 0 | met |

The model and loop commands print these further figures in the same run (model, from schematic
block simulations, unless the row says loop):

| figure | tt | ss | ff | meaning |
|---|---|---|---|---|
| A | 23.3 | 23.0 | 23.0 | loop gain at the lock point |
| B | 0.0148 | 0.0154 | 0.0141 | share ratio |
| a_lo, a_hi | 55.7, 13.3 | 43.5, 11.7 | 56.7, 13.0 | A at VREFL and at VREFH |
| root_lo, root_hi | 0.161, 0.788 | 0.313, 0.803 | 0.184, 0.802 | the root at VREFL and at VREFH |
| root at 200 MHz (loop) | 0.213 | 0.262 | 0.285 | the root at the 200 MHz lock point |
| root_lo, root_hi at 200 MHz (loop) | -0.568, 0.614 | -0.403, 0.615 | -0.507, 0.657 | the same at 200 MHz (the amplifier current does not yet follow the band code) |
| static_err_ps | -11.5 | -13.6 | -14.7 | type-0 error at the lock point |
| lock_pos | 0.29 | 0.08 | 0.30 | lock point in half-windows from VSTAR |
| vstar_offset_mv | 73 | 54 | 118 | the sampler's V* less the bias VSTAR |
| split_ps (loop) | 3.49 | 1.38 | 0.06 | phase A against phase B in lock at 400 MHz |
| split_ps at 200 MHz (loop) | 42.1 | 57.9 | 13.8 | the same at 200 MHz; the loop passes an edge split 2/(1+r) times |
| band (loop) | 9 | 0 | 23 | band of the logic's rule at 400 MHz (31, 14 and 60 at 200 MHz) |

At 200 MHz and ss the phases settle 57.9 ps apart, but on either side of zero, so both lie within
the lock detector's 50 ps and the loop counts as locked (tap8_error_200mhz 42.1 ps). Every tap of
the line carries the same load, four clock pins and 6 fF of wire (`doc/notes/11-tap0-load.md`), so
the nominal spacing stays under 0.4 % at every corner.

The loop bench starts from the circuit's own preset: PRE holds VCTRL at the level that PRESEL
picks (VREFL at 400 MHz, a late start of 367, 298 and 269 ps at tt, ss and ff; VREFH at 200 MHz,
an early start of -395, -467 and -278 ps) while SHARE_EN is low, then both are released at a
known clock edge.

The planted faults run in the same `signoff run`, and both are caught: `ungated_precharge` (the
amplifier's phase gate tied on) makes `wrong_sign_updates` fail, and `logic_hop_keeps_lock`
(LOCK kept high through a band hop) makes `logic_bench` fail. `make loop` draws the lock
transient at tt in `doc/lock_transient_tt.png` and `doc/lock_transient_tt_200mhz.png` (the committed
plots come from `make loop` on commit c463196, schematic, whose circuit is that of the run above).

## Tools this project needs

- `signoff`, the project's sign-off command (`signoff help`). `make test` ends with `signoff
  run` on each configuration in `signoff/`. Only its last line **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice with the kit's OSDI models.
- xschem with the kit's xschemrc (netlisting of the leaf cells).
- Icarus Verilog, for the logic's reset test and its cocotb bench.
- IHP's SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with the packages of `requirements.txt`: NumPy, SciPy, Matplotlib, pytest and cocotb.
  `make deps` installs them.

## Commands

| command | what it does |
|---|---|
| `make loop` | the transistor loop at typical, 400 and 200 MHz, with its lock transients in `doc/lock_transient_tt.png` and `doc/lock_transient_tt_200mhz.png` |
| `make test` | the test command (`.ci/run` calls it): netlists the schematics (`tools/netlist_cells.sh`), runs the Python tests (`pytest tests`), then `signoff run` on every configuration in `signoff/` |
| `make deps` | installs the Python packages of `requirements.txt` |
| `make model`, `make line` | one bench at the typical corner |
| `make logic`, `make reset` | the logic's cocotb bench around the model, and its reset test in Icarus |
| `make line_tables` | the line bench at tt and ss, then the logic bench's line tables in `tests/cases/` |
| `python3 tools/bench_cost.py build/signoff/moltap` | the ngspice CPU of each bench in the last `signoff run` |
| `make standby`, `make tapfit`, `make layout` | not built yet (they say so and fail) |

CI time: `.ci/run` on a clean clone of commit f42b2a7 with an empty HOME took 1462 s of wall time
on 8 cores (24 minutes; `make test` 1461 s, verdict SIGNOFF OPEN) and 170.3 core-minutes of CPU
(`time`, user 169.2 plus sys 1.2 minutes), under the aim of 180 core-minutes that a CI machine of
2 cores needs to finish within 120 minutes. A second clean-clone run, of commit c617038, which
changes only documents and pending reasons, took 1316 s and 153.1 core-minutes on a quieter
machine, so expect about 10 % between runs. The benches cost this much ngspice CPU in that run
(`python3 tools/bench_cost.py build/signoff/moltap`):

| bench | runs | core-minutes | each run |
|---|---|---|---|
| line | 3 nominal, 30 mismatch samples | 82.8 | 8.4 tt, 9.5 ss, 7.6 ff (the 64-band table is about 6 of it); 1.9 a sample |
| loop | 6 (tt, ss, ff at 400 and 200 MHz) | 56.2 | 10.3 at 400 MHz, 8.4 at 200 MHz |
| model | 6 (tt, ss, ff and each at 105 C; ss runs twice, once for each row) | 19.8 | 2.9 to 3.6 |
| div2, wrong_sign, the two planted faults, logic, reset, pytest, netlists | | 11.5 | |

A sample costs 1.9 core-minutes because the band rule is found with the readings that decide it
(about 9 line-alone reads where the rule asks 13 to 20, the rest settled by monotonicity) and one
whole-moltap run searches VCTRL itself, pausing between windows of edges. The drawn line and the
tap fit, which come next, have about 10 core-minutes left between them: the drawn line's own line
bench runs the band table at three corners (about 18 core-minutes as the schematic's costs now),
and the tap fit's 20 loops started in lock are about a minute each, so they need savings elsewhere
or a cheaper form.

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
