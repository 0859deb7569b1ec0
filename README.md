# moltap

moltap is a synchronous delay-locked line for the command and strobe timing of a DRAM controller,
on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 105 C). It locks an eight-stage
current-starved line to one period Tp of a 200-400 MHz clock and gives edges at Tp/8. The loop is
a sampling phase detector with a charge-sharing filter after M. Bazes, "A Novel Precision MOS
Synchronous Delay Line", IEEE JSSC SC-20(6), 1985: the clock is divided by two, the line is
launched on alternate phases, and the line's end is sampled through a NOR amplifier onto CRA or
CRB, which then shares its charge with the control capacitance.

**Status: first closed loop on transistors** (issue 2): it locks at tt, ss and ff at 400 MHz. Every analog block
is a first-cut transistor schematic; the logic, the layout, the tap fit and the corners' tuning
are not built yet. What is open is listed, with its figure and reason, in `signoff/pending`.

## Block diagram

```
CLK_IN -ref_buf- CLK -+- div2 (TSPC) - Q,QB - phase_gen: launch re-time on CLK rising ----------- LAUNCH
                      |        `- div2 - CLK_LOGIC (CLK/4)                                         |
                      |                                                                            v
                      |   VCTRL == nmos starve gates ==> dl_line: 2 pre-stages + 8 x dl_stage + dummy 9th,
                      |   bias (rppd): VBP, IAMP,        each stage two starved inverters + 4-bit cap_cmim bank;
                      |   VREFH/VSTAR/VREFL/PREV         two tap_buf on every node (TAPn to the controller,
                      |                                  ITAPn inside); tap_split on ITAP0 and ITAP8
                      |
                      |   hold path: ITAP0 - tap_split - pd_amp (replica RA, RB) - phase_gen - TRK_A/TRK_B
                      |   data path: ITAP8 - tap_split - pd_amp A/B (CR is the amp's own load, TRK opens its hold switch)
                      |                                    `- cs_filter: CRA, CRB share onto CCTRL (SHR_A/SHR_B) - VCTRL
                      `- lockdet: kit flip-flops clocked by TAP0 sample ITAP4, ITAP7, ITAP8, ITAP9 -> D4 D7 D8 D9
                          vwin: VCTRL against VREFH/VREFL -> HI LO
```

Leaf cells are xschem schematics in `cells/` (one block a file, the reason for each size beside
the device); `dl_line` and the top `moltap` are hand-written SPICE in `spice/`, with estimated
wire loads in their own files. The blocks' ports differ from the plan where a review finding
asked for it; see `doc/design.md`.

## Results

All figures below come from one run of `make test` (`signoff run signoff/moltap.toml`) on a
clean clone, on the **schematic** (xschem netlists of the leaf cells with the hand-written levels
and their estimated wire loads; no layout exists yet). "Model" marks a figure of the phase-domain
model, whose parameters the model command takes from block simulations at the same corner.
Corners: tt (1.20 V, 27 C), ss (1.14 V, 105 C, wcs), ff (1.26 V, -40 C, bcs), 400 MHz unless
stated. Unmet rows are listed in `signoff/pending` with their reasons.

| row (limit) | bench, source | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line, schematic | 1.705 | 2.541 | 1.175 | unmet at ss |
| band_cover_high (>= 5.0 ns) | line, schematic | 5.261 | 8.630 | 3.198 | unmet at ff |
| band_overlap (>= 10 %) | line, schematic | 11.6 | 14.2 | 7.2 | unmet at ff |
| tap_spacing (<= 4 %, 30 seeds at tt) | line, schematic | 4.8 nominal, 4.2-13.9 over seeds | | | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line, schematic | 8.4 nominal, 0.5-49.1 over seeds | | | unmet |
| loop_root (0.55-0.75) | model | 0.690 | 0.806 | 0.698 | unmet at ss |
| standby_relock (<= 20 ps, 105 C) | model | 10.6 | 8.4 | 13.9 | met |
| lock_typical (locked) | loop, schematic | 1 | | | met |
| lock_corners (locked) | loop, schematic | 1 | 1 | 1 | met |
| lock_200mhz (locked, 200 MHz) | loop, schematic | 1 | 1 | 0 | unmet at ff |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, schematic | 46.3 | 47.5 | no lock | stretch, unmet |
| tap8_error (<= 25 ps) | loop, schematic | 18.9 | 13.6 | 16.8 | met |
| ripple_jitter (<= 8 ps p-p) | loop, schematic | 11.6 | 5.0 | 20.0 | unmet at tt and ff |
| power (<= 3 mW, tt) | loop, schematic | 0.89 | | | met (analog blocks; the logic is not built) |
| model_agreement (<= 20 %) | loop against model | 87.6 | 153.2 | 66.7 | unmet (phase step; the VCTRL kick agrees within 19 % at tt and ff) |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 22.2 | 27.2 | 17.6 | stretch, unmet; an estimate from .noise on one stage, not a simulation of noise |
| logic, reset, flow rows | - | not built | | | pending |

Other figures printed by the model command (tt / ss / ff): A 20.0 / 11.8 / 20.4; B 0.0148 /
0.0151 / 0.0141; a_lo 56 / 269 / 58 and a_hi 14.3 / 13.9 / 13.8 (A at VREFL and VREFH);
static_err_ps -12.7 / 3.6 / -14.7; lock_pos 0.41 / 1.35 / 0.32; held slope over amplifier
slope 1.08 / 1.07 / 1.08 (R6); hold_offset_ps 88 / 121 / 65 (R3); share_offset_mv 148 / 108 /
192. The transistor loop at tt settles from a preset error within 24 cycles and holds phase A and
phase B 11.5 ps apart (split_ps); its lock transient is `doc/lock_transient_tt.png` (`make loop`).


## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: `make test` ends with `signoff run` on each configuration in `signoff/`,
  and only its last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed is listed in `signoff/pending`.
- ngspice with the kit's OSDI models, xschem with the kit's xschemrc, IHP's SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, SciPy, Matplotlib and pytest (`.ci/run` installs
  the Python packages).

## Commands

- `make test` (the test command; `.ci/run` calls it): netlists the schematics
  (`tools/netlist_cells.sh`), runs the Python tests (`pytest tests`), then `signoff run` on
  every configuration in `signoff/`.
- `make loop`: the transistor loop at typical, lock transient in `doc/lock_transient_tt.png`.
- `make model`, `make line`: one bench at the typical corner.
- `make standby`, `make tapfit`, `make layout`: not built yet (they say so and fail).

CI time: on a clean clone on this machine (8 cores), `make test` took 2246 s (about 37 minutes;
2026-12-21, verdict SIGNOFF OPEN), of which the line bench with its 30 mismatch seeds about 20
minutes and the model and loop benches the rest, against an aim of 30 minutes.

## Layout of the repository

`cells/` xschem leaves - `spice/` levels above, wire loads, behavioural views (`spice/behav/`) -
`benches/` the line deck, the model and loop command, behavioural bring-up decks - `model/`
phase-domain model and measurement code - `tests/` pytest - `signoff/` configuration, copied
limits, pending - `doc/` design notes, failure notes, review table, plots - `tools/` netlisting.
