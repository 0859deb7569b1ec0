# Review table: the design review of the moltap plan, R1-R12

One row per finding of the design review of the moltap plan, with its guard in this project and
its status. "Printed" means a bench prints the figure at every corner it runs; whether the
figure meets its limit is in the README's results and in `signoff/pending`.

| finding | guard here | status |
|---|---|---|
| R1 type-0 error set by the band step | model bench prints `static_err_ps` and `lock_pos` (model, from block simulations at each corner); `tap8_error` row at every corner (loop bench) | guard built; the logic's centring step and its cocotb band-edge case are not built (pending) |
| R2 no room for A's spread | model bench prints `a_lo`, `a_hi` (A at both window edges) beside `root`; `loop_root` row | guard built; S comes from an rppd current into the amplifier's own cap_cmim load |
| R3 hold edge not a copy of the data path | the hold edge starts at node 0 of the line itself (TAP0's own internal buffer), through a tap_split and a pd_amp identical to the data path's; the sampler bench in the model command prints `hold_offset_ps` and `held_over_amp_slope` at every corner it runs; lockdet has its own tap buffers | guard built; `tap8_error` at ss and ff listed where unmet |
| R4 TSPC rise and fall launch edges differ | phase_gen re-times both launch edges on CLK rising through one C2MOS slave and one driver; the line bench prints `phase_skew_ps` from CLK_IN (30 mismatch seeds) | guard built |
| R5 A/B alternation read as not settling | `model/measure.py` judges settling per phase (e[n] against e[n-2]); tests with a known alternation, a settling sequence and a cycle slip (`tests/test_measure.py`, `tests/test_loopfig.py`) | done |
| R6 minimum sampling switches set the held slope | no track switch: CR is the amplifier's own load, the hold switch sits in its pull-down; the sampler bench prints held slope over amplifier slope (`held_over_amp_slope`) | guard built |
| R7 large starve devices add a loop pole | the nmos starve gates sit on VCTRL itself and VBP is a fixed rppd mirror; B is measured with the line's gates on VCTRL (share bench) and printed; `model_agreement` row | guard built |
| R8 standby relock did not fit 12 cycles | phase_gen re-times STBY on CLK with kit flip-flops and holds the share off for two CLK cycles after wake; the model prints `relock_err_ps` from a 10 us droop bench at 105 C | first cut; the RTL's wake latencies and `make standby` are not built (pending) |
| R9 band search at one preset | belongs to the logic (decide at the band's slow edge, then centre) | not built: logic (pending) |
| R10 warm-up trips a full search | belongs to the logic (locked band hop) | not built: logic (pending) |
| R11 3Tp lock unseen | lockdet samples TAP4 (D4) as well as TAP7, TAP8, TAP9; the logic that uses D4 is not built | lockdet built; logic and cocotb cases pending |
| R12 stopped clock leaves bad states | div2 has weak keepers on its three dynamic nodes | keepers built; the 10 us clock-stop div2 bench and the cocotb case are not built (pending) |

## Cases of the second review (issue 4)

| case | what was done | status |
|---|---|---|
| 1 alternate spacings miss +-4 % | each dl_stage is two starved inverters; note `doc/notes/03-one-inverter-stage.md`; the line bench measures spacing in the band the search picks | fixed in the circuit; the spacing at the window's edges is not yet measured |
| 2 LOCK high during a band hop | logic not built | not built yet (pending) |
| 3 standby droop trips the window | logic not built | not built yet (pending) |
| 4 phase-step comparison divided by the step | the loop bench skips the cycle that holds the step and divides by the first error after it (`benches/moltap_bench.py`, `model/measure.py` agree_pct with skip) | fixed in the measurement |
