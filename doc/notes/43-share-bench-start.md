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

The share bench now starts from an operating point in which `.ic` holds VCTRL at v0 and CRA at
its held level (no `uic`), so every node on VCTRL starts charged at v0; the model bench fails the
run when VCTRL before the share is more than 2 mV off v0. Read at the lock point, the share gates'
charge on the held level changed sign: at tt, 105 C it is -14.9 mV, where the start 0.1 V low read
+93.5 mV (model bench, schematic). The droop is no longer read on this bench but on the whole
transistor deck in its own standby state (note 46).
