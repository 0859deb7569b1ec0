# The share bench starts below its preset

## Seen

The clean-clone run of commit f92560e (`make test`, schematic) stopped the model bench at ff
(-40 C, band 23): the share bench's 10 us droop run ended at 8.9 ns with "timestep too small" on
PRE, so loop_root had no value at ff. The same deck, run by hand, stopped at the same time with
`rshunt`, with a ten times smaller maximum step and with a ten times smaller first step. It ran to
the end with `method=gear`, with tighter `gmin` and `reltol`, and without `uic`.

The same run's logs show that the bench does not read the share where it means to. It presets
VCTRL to v0, the lock point of the line curve, by `.ic` and starts with `uic`, and VCTRL sits
0.09 to 0.14 V lower 1.5 ns later, before the share:

| run | v0 (V) | VCTRL at 1.5 ns (V) | VCTRL at 10 ns and 10.01 us, droop run (V) |
|---|---|---|---|
| tt | 0.677 | 0.569 | 0.572, 0.570 |
| ss | 0.631 | 0.543 | 0.546, 0.546 |
| ff | 0.709 | 0.578 | stopped |
| tt, 105 C | 0.687 | 0.570 | 0.573, 0.570 |
| ff, 105 C | 0.698 | 0.558 | 0.562, 0.550 |

## Cause

With `uic` every node without an `.ic` starts at 0 V, among them the starve gates' channels and
the bank plates of the line on VCTRL. Their charge is drawn from VCTRL in the first few hundred
picoseconds, so B, the charge that the share gates inject, and the droop are read about 0.1 V
below the lock point. Run from an operating point with VCTRL held at v0, the ff deck kept VCTRL at
0.711 V at 10 ns and read a droop of 13.8 mV in 10 us against 5.8 mV from the uic start.

## Fix

The droop run now uses Gear integration, which carries it to its end at ff. The figures of the
share run (B and the injected charge) do not move with it, since only the droop run uses Gear.
The start below the preset is not mended: reading B, the injection and the droop at the lock point
moves the model's root and the standby relock at every corner, and the droop is to be measured
again in the circuit's own standby state with the amplifiers present. It is listed in
`signoff/pending` as `share_bench_start`.
