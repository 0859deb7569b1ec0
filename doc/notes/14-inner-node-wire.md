# Inner node wire

## Seen

With the floorplan's wire estimates on the outer line nodes alone (4.5 fF on NP and N0..N9, the
inner node M of each stage left as it was), the two phases came apart. The line bench at tt
(commit ce29d57, schematic, nominal, `signoff sim signoff/moltap.toml line --corner tt --samples
0`) printed these spacings against Tp/8:

| edge at the taps | spacings 1..8 (%) |
|---|---|
| rise (phase A) | -0.66 -0.44 -0.49 -0.53 -0.63 -0.43 -0.67 -0.66 |
| fall (phase B) | +0.54 +0.55 +0.66 +0.64 +0.58 +0.58 +0.59 +0.51 |

phase_skew_ps rose from 0.37 to 28.0 and spacing_err_pct from 0.25 to 0.67. The loop bench on the
same commit at tt and 400 MHz locked with the phases 26.9 ps apart (split_ps), tap8_error 25.9 ps
over the specification's 25 ps, and dj_pp_ps 26.9 ps over its 8 ps.

## Cause

A stage's delay holds a falling and a rising edge, one on M and one on OUT. Phase A falls on M
(nmos starve device, VCTRL) and rises on OUT (pmos starve device, VBP), phase B the other way
round. When OUT carries more capacitance than M, the phases' stage delays differ by that excess
times the difference between the two edges' delay per femtofarad, about 3.5 ps a stage here for
2.5 fF. dl_stage's third dummy inverter on M balances 2 fF, the wire that the outer nodes were
estimated at before. In the drawn line M and OUT are alike (see "Floorplan" in the design
description), so the drawing has no such skew and the schematic must not show one.

## Fix

The line's wire file now puts 2.5 fF on each stage's M, which it reaches by the hierarchical name
(`X1.M` inside dl_line), so that M carries the third dummy's 2 fF and 2.5 fF of wire, the same
4.5 fF as OUT. ngspice joins the capacitor to the stage's own node only when the name is exact. A
wrong name gives a floating node (a singular-matrix warning, hidden by `rshunt` in the benches
that set it), so `tests/test_wire_loads.py` checks that every stage instance of dl_line has its
inner capacitor and that dl_stage names the node M. If dl_stage's third dummy changes, the 2.5 fF
changes with it.

## Results

| figure | outer nodes only (ce29d57) | inner and outer (49d92be) | before the floorplan (f42b2a7) |
|---|---|---|---|
| phase_skew_ps, line, tt | 28.04 | 0.26 | 0.37 |
| spacing_err_pct, line, tt | 0.674 | 0.243 | 0.252 |
| split_ps, loop, tt, 400 MHz | 26.86 | 3.39 | 3.49 |
| tap8_error, loop, tt, 400 MHz (ps) | 25.92 | 16.81 | 17.3 |
| dj_pp_ps, loop, tt, 400 MHz | 26.95 | 3.53 | 3.61 |

All runs are on the schematic, nominal. The f42b2a7 figures come from the clean-clone run in
README, Results.

## Drawn as estimated

The third dummy was a half-size inverter that stood for 2 fF of M's wire. The floorplan draws M
exactly like OUT, and LVS would have made the dummy be drawn as well, so the extracted M would
have carried the dummy and its full wire, about 2 fF more than OUT, which by the figures above is
some 22 ps of nominal skew. dl_stage therefore has no third dummy, and the line's wire file gives
M the whole 4.5 fF that OUT carries, so M and OUT are equal both in the schematic and in the
drawing. `tests/test_wire_loads.py` checks that M carries the outer nodes' wire and that only the
next inverter and the two tap-buffer dummies load M in dl_stage.
