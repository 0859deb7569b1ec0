# moltap

moltap is a synchronous delay-locked line for the command and strobe timing of a DRAM controller,
on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 105 C). It locks an eight-stage
current-starved line to one period Tp of a 200-400 MHz clock and gives edges at Tp/8. The loop is
a sampling phase detector with a charge-sharing filter after M. Bazes, "A Novel Precision MOS
Synchronous Delay Line", IEEE JSSC SC-20(6), 1985: the clock is divided by two, the line is
launched on alternate phases, and the line's end is sampled through a NOR amplifier onto CRA or
CRB, which then shares its charge with the control capacitance.

**Status: first closed loop on transistors at the typical corner** (issue 2). Every analog block
is a first-cut transistor schematic; the logic, the layout, the tap fit and the corners' tuning
are not built yet. What is open is listed, with its figure and reason, in `signoff/pending`.

## Block diagram

```
CLK_IN -ref_buf- CLK -+- div2 (TSPC) - Q,QB - phase_gen: launch re-time on CLK rising ----------- LAUNCH
                      |        `- div2 - CLK_LOGIC (CLK/4)                                         |
                      |                                                                            v
                      |   VCTRL == nmos starve gates ==> dl_line: pre-stage + 8 x dl_stage + dummy 9th,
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
asked for it; see `docs/design.md`.

## Results

RESULTS_TABLE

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
- `make loop`: the transistor loop at typical, lock transient in `docs/lock_transient_tt.png`.
- `make model`, `make line`: one bench at the typical corner.
- `make standby`, `make tapfit`, `make layout`: not built yet (they say so and fail).

CI_TIME

## Layout of the repository

`cells/` xschem leaves - `spice/` levels above, wire loads, behavioural views (`spice/behav/`) -
`benches/` the line deck, the model and loop command, behavioural bring-up decks - `model/`
phase-domain model and measurement code - `tests/` pytest - `signoff/` configuration, copied
limits, pending - `docs/` design notes, failure notes, review table, plots - `tools/` netlisting.
