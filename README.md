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

The band bank has six bits (B0..B5, 64 bands) and a fixed capacitor on each node, so that the
bands cover 2.5 to 5.0 ns at every corner (`doc/notes/13-six-bit-bank.md`).

Leaf cells are xschem schematics in `cells/`, one block a file, with the reason for each size
beside the device. `dl_line` and the top `moltap` are hand-written SPICE in `spice/`, with
estimated wire loads in their own files.

## Results

Every figure below comes from one run of `make test` (`signoff run signoff/moltap.toml`) on a
clean clone of commit 1d3c7ea (2026-12-23), on the **schematic** (xschem netlists of the leaf cells with the
hand-written levels and their wire loads, estimated from the floorplan in `doc/design.md`; no layout exists yet). "Model" marks a figure
of the phase-domain model, whose parameters the model command takes from schematic block
simulations at the same corner. The corners are tt (1.20 V, 27 C), ss (1.14 V, 105 C, wcs) and
ff (1.26 V, -40 C, bcs), at 400 MHz unless stated. The run's table of values is in
`doc/results/values.csv`. Unmet rows are listed in `signoff/pending` with their reasons.

| row (limit) | bench, source | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line, schematic | 1.505 | 2.261 | 1.032 | met |
| band_cover_high (>= 5.0 ns) | line, schematic | 10.004 | 16.830 | 5.900 | met |
| band_overlap (>= 10 %) | line, schematic | 18.0 | 21.2 | 12.8 | met |
| spacing_nominal (own row, <= 1 %) | line, schematic | 0.212 | 0.404 | 0.144 | met |
| tap_spacing (<= 4 %, 30 seeds at tt) | line, schematic | 0.212 nominal, 3.21-8.56 over seeds (28 of 30 over 4 %) | | | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line, schematic | 0.33 nominal, 0.52-40.3 over seeds (19 of 30 over 10 ps, rms 19.5 ps) | | | unmet |
| loop_root (0.55-0.75) | model | 0.679 | 0.630 | 0.732 | met |
| root_lo, root_hi (own rows, 0-1) | model | 0.300, 0.822 | 0.387, 0.825 | 0.365, 0.843 | met |
| root_lo_200mhz, root_hi_200mhz (own rows, 0-1) | model in the loop bench, 200 MHz | 0.146, 0.784 | 0.173, 0.769 | 0.327, 0.841 | met |
| standby_relock (<= 20 ps, 105 C) | model, with the droop from transistors | 10.78 | 14.31 | 6.65 | met |
| lock_typical (locked) | loop, schematic | 1 | | | met |
| lock_corners (locked) | loop, schematic | 1 | 1 | 1 | met |
| lock_200mhz (locked, 200 MHz) | loop, schematic | 1 | 1 | 1 | met |
| tap8_error (<= 25 ps) | loop, schematic | 13.7 | 14.2 | 12.5 | met |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, schematic | 24.4 | 33.4 | 9.7 | stretch, unmet at ss |
| ripple_jitter (<= 8 ps p-p) | loop, schematic | 2.99 | 5.52 | 1.51 | met |
| power (<= 3 mW, tt) | loop, schematic | 1.00 | | | met (analog blocks; the logic's power needs its flow) |
| model_agreement (<= 20 %) | loop against model | 38.0 | 64.1 | 30.7 | unmet |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 1.32 | 1.65 | 1.06 | stretch, met; an estimate from .noise on one stage and the sampler's kT/C, not a simulation of noise |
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
| A | 21.3 | 23.9 | 18.5 | loop gain at the lock point |
| A at 200 MHz (loop) | 29.3 | 30.0 | 21.5 | the same at 200 MHz: the amplifier current follows the band code |
| B | 0.0144 | 0.0148 | 0.0138 | share ratio |
| a_lo, a_hi | 47.7, 11.4 | 40.3, 10.8 | 45.2, 10.4 | A at VREFL and at VREFH |
| root at 200 MHz (loop) | 0.566 | 0.540 | 0.690 | the root at the 200 MHz lock point |
| static_err_ps | 9.3 | 9.6 | 7.9 | type-0 error at the lock point (-4.5, -4.2, -7.9 at 200 MHz) |
| lock_pos | 0.20 | -0.04 | 0.22 | lock point in half-windows from VSTAR |
| vstar_offset_mv | -56 | -54 | -61 | the sampler's V* less the bias VSTAR (+17, +14, +33 at 200 MHz: V* follows the slope) |
| share_offset_mv | -13.9 | -10.8 | -17.8 | the share gates' charge on the held level, read at the lock point |
| droop_mv (105 C) | 3.90 | 0.25 | 11.44 | VCTRL's fall in 10 us of standby on the whole transistor deck |
| split_ps (loop) | 2.32 | 4.91 | 0.65 | phase A against phase B in lock at 400 MHz |
| split_ps at 200 MHz (loop) | 37.8 | 53.9 | 9.1 | the same at 200 MHz; the loop passes an edge split 2/(1+r) times |
| band (loop) | 9 | 0 | 23 | band of the logic's rule at 400 MHz (31, 14 and 60 at 200 MHz) |

At 200 MHz and ss the phases settle 53.9 ps apart, but on either side of zero, so both lie within
the lock detector's 50 ps and the loop counts as locked (tap8_error_200mhz 33.4 ps). Every tap of
the line carries the same load, four clock pins and 6 fF of wire, and every line node 4.5 fF of
wire from the folded floorplan (`doc/design.md`, "Floorplan"), so the nominal spacing stays under
0.5 % at every corner. dl_stage's fixed capacitors give back the wire that the floorplan added to
each node, which keeps band 0 at ss inside the window (`doc/notes/47-floorplan-band0.md`).

In standby the line stands with LAUNCH low, so amplifier A holds VA at VDD and amplifier B holds VB
at 0 V. The model bench reads VCTRL's droop in that state on the whole transistor deck
(`benches/standby.sp`); at ff the starve gates' tunnelling sets it, and it exceeds the 10 mV budget
by 1.44 mV (`standby_droop` in `signoff/pending`, `doc/notes/46-standby-droop.md`). The share bench
now starts from an operating point at its preset, which brought model_agreement at tt from 68.0 to
35.3 % (`doc/notes/43-share-bench-start.md`); with the amplifier current by band code it reads 38.0 %.

The loop bench starts from the circuit's own preset: PRE holds VCTRL at the level that PRESEL
picks (VREFL at 400 MHz, a late start of 403, 385 and 299 ps at tt, ss and ff; VREFH at 200 MHz,
an early start of -376, -455 and -253 ps) while SHARE_EN is low, then both are released at a
known clock edge.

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

CI time: `.ci/run` on a clean clone of commit 1d3c7ea with an empty HOME took 1216 s of wall time
on 8 cores (20 minutes; verdict SIGNOFF OPEN, exit 0) and 147.7 core-minutes of CPU (`time`, user
146.6 plus sys 1.1 minutes). Earlier runs of the benches before the amplifier current followed the
band code took 1263 s and 153.7 core-minutes (commit 10eba75), 1288 s and 158.5 (787203a), and
1563 s and **191.9 core-minutes** (3c3d449), with identical figures among them. Nothing else of the project
ran beside any of them, so expect about 20 % between runs: at the upper figure CI is over the aim
of 180 core-minutes that a CI machine of 2 cores needs to finish within 120 minutes, and that stays
listed as `ci_cpu` in `signoff/pending`. In the run of 1d3c7ea ngspice took line 66.8, loop 45.9
and model 20.7 core-minutes (`python3 tools/bench_cost.py build/signoff/moltap`). The table below
is from the run of 3c3d449:

| bench | runs | core-minutes | each run |
|---|---|---|---|
| line | 3 nominal, 30 mismatch samples | 90.8 | 8.4 to 10.9 nominal (the 64-band table is 6.5 to 8.7 of it); 2.1 a sample (about nine line-alone reads, 1.1, and one whole-moltap run, 1.0) |
| loop | 6 (tt, ss, ff at 400 and 200 MHz) | 58.7 | 10.4 to 11.0 at 400 MHz, 8.6 to 9.1 at 200 MHz (the loop deck 7.2 and 3.6 to 3.8 of it) |
| model | 6 (tt, ss, ff and each at 105 C; ss runs twice, once for each row) | 24.9 | 3.2 to 4.9; the standby deck is 1.0 to 1.2 of each 105 C run |
| div2, wrong_sign, vwin, vwin_filter, line_en, the two planted faults, logic, reset, pytest, netlists | | 17.5 | |

Since the previous clean-clone run (commit f42b2a7, 170.3 core-minutes) the model bench grew by 5.1
core-minutes (the standby deck), the benches outside the command benches by 6.0 (the window, window
filter and line enable benches among them), the line bench by 8.0 (the floorplan's heavier line
nodes) and the loop bench by 2.5. A coarser step for the line bench's whole-moltap run (Tp/100)
halved its cost but moved the skew of two seeds by 1.3 and 2.5 ps, so it was not taken. The
savings are still to be found, ahead of the drawn line and the tap fit.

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
