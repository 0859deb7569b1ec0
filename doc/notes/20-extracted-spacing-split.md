# Tap spacing and the A/B split on the extracted line

## Seen

On the first extraction of the drawn line (commit b7bb504, before the plates moved), the line
bench at tt gave `spacing_err_pct` 1.449 % (at most 1 %; 0.172 % on the schematic) and a nominal
`phase_skew_ps` of 17.3 ps (1.83 ps on the schematic). The loop bench at tt locked in band 9 with
`tap8_error` 23.8 ps, `ripple_jitter` 19.2 ps (at most 8 ps) and an A/B split of 18.6 ps, phase B
22.5 ps late and phase A 4.4 ps late. The open-loop split deck (`benches/split_run.py --corner tt
--fref 400 --band 9 --vc 0.676 --line build/extracted/dl_line.spice`, commit 8b18d72) reads the line's
rising edge 15.8 ps faster than its falling edge from TAP0 to TAP8, and a split of -26.3 ps.

## Cause

The spacing errors were read interval by interval on the line bench's whole run with the
waveforms of N0 to N8 (the same deck, VCTRL held at the lock), so that the tap buffers could be
told from the line:

| interval (stage) | rise, % of the mean spacing | fall, % | cause |
|---|---|---|---|
| 1 (X1) | -0.98 | -0.46 | not found: the line itself, not the tap buffers (node intervals give the same) |
| 4 (X4) | -0.08 | -0.49 | |
| 5 (X5) | -0.94 | -0.82 | node 4 reaches X5 by the drop: X5's M couples 0.63 fF to its input against 1.12 fF for every other M |
| 8 (X8) | +0.96 | +1.13 | not found: the line itself |

Taking the cross-row couplings between line nodes out of the netlist (0.31 fF for each pair that
faces across the row edge) changed none of the end intervals. The A/B split comes from a
difference between the M and OUT half-cells: with M and OUT alike, every edge passes as many
rising as falling nodes of each kind. The dummies' output stage, which balanced the phases on the
schematic, moves the split deck's rise-minus-fall by only 0.7 ps for a quarter more or less width.

## Attempts

| attempt | what changed | result |
|---|---|---|
| 1 | a run of node 4 over X5 (4.45 um of Metal3 along X5's gap, commit 8b18d72's script before the stub) | node 4's coupling to X5's M stayed 0.63 fF: the run over the next half-cell is not where that coupling lies |
| 2 | a 2.2 um stub of node 4 beside X5's M run (commit 8b18d72) | coupling 0.83 fF; a 3.3 um stub gave 1.23 fF before the plates moved, and in the held-VCTRL deck it took interval 5 from -0.94 to +0.04 % and interval 4 from -0.08 to +0.50 % (rise) |
| 3 | the plates 1.6 um further from the row edge (commit 8b18d72) | the two rows' bit-5 plates no longer couple across the row edge; band 0 at ss 2.4135 ns |
| 4 | the dummies' output stage 25 % wider or narrower (netlist edit, split deck) | split -27.3 / -25.2 ps against -26.3: no lever |
| 5 | the tap exits out from under the bank plates (commit 4988310, `doc/notes/21-tap-exits-over-plates.md`) | rise minus fall -15.8 to -6.9 ps and split -26.3 to -13.9 ps (split deck, tt); line bench tt spacing 1.604 to 1.513 %, ss 3.319 to 2.896 % |
| 6 | node 4's stub beside X5's M run 4.0 um in place of 2.2 um (commit 23cffe6) | X5's M couples 2.35 fF to line nodes; line bench tt spacing 0.965 % (X5 -0.80 %, X4 +0.56 %, X8 +0.97 %) |

The figures of the loop and line benches on the line as committed are in the README (Results).
The netlists with one class of couplings taken out at a time found what coupled the OUT half-cells
differently from the M half-cells: the tap exits over the plates (attempt 5). X8 slow and X1 fast
remain, and set `spacing_nominal` at ss (1.963 %, clean-clone run of be2a16d).
