# The model and loop benches' CPU time

## Seen

The model bench took 237.7 s of CPU (user and sys) at tt and the loop bench 1412 s for its two
settings at tt (400 and 200 MHz), on the schematic, with `/usr/bin/time signoff sim
signoff/moltap.toml model --corner tt --at temp=27` and `... loop --corner tt`. Of one loop setting,
the blocks and the model took 236 s at 400 MHz and 624 s at 200 MHz, the transient 268 s and 518 s.

## Cause

- Every line read ran for 0.5 ns + 3 Tp + 5 (2.5 ns + 0.45 ns x code), several times the delay it
  measured, and the model's band came from a binary search at VSTAR with reads of its own.
- The sampler's calibration ran as many cycles as the sweep only to list TAP0's edges.
- The loop bench also ran the standby droop, the relock, the stage noise and the jitter estimate,
  ran 56 cycles before the phase step, and ran the step and the kick at 200 MHz as well.

## Fix

- A line read stops once the second falling launch is through TAP8 for the delay expected at that
  VCTRL (a reading at a lower VCTRL, else a neighbouring band scaled by the code, with margin). A
  point whose TAP8 measure fails is read again once with the old stop time, and only then used.
- The band is the logic's band rule (model/bandrule.py) at the bias window, so only the rule's reads
  are made; the line curve reuses them.
- The sampler calibration is two short runs: four data edges give the data chain's delays and TAP0
  to a few ps, then six data edges placed on TAP0 give TAP0's edges with the data path active. The
  reference chain shares VBP, IAMP and VCTRL with the data path and moves by up to 2 ps with the
  data edge's position, so the extrapolation is held to 1 ps on the sweep's samples within 25 ps
  of zero error (0.41 ps at tt) and printed over the whole table (1.62 ps at tt). Every error is
  measured on the sweep's own TAP0 edges.
- The loop bench leaves out the droop, relock, noise and jitter, judges lock 42 cycles from the
  start, and ends at 200 MHz once lock is judged.

| run at tt, schematic | before (s) | after (s) |
|---|---|---|
| model bench, 27 C | 237.7 | 172.7 |
| loop bench, 400 and 200 MHz together | 1411.9 | 973.1 |
| loop, 400 MHz (first deck to last, wall) | 504 | 441 |
| loop, 200 MHz (first deck to last, wall) | 902 | 527 |

The 200 MHz loop setting still takes 290 s for its blocks and model, most of it the sampler at a
5 ns period, so it misses its 6-minute aim.

## The loop's start

The loop deck used `uic`, so every node without an `.ic` started at 0 V and VCTRL fell from the
0.632 V preset to 0.563 V within the first 0.1 ps (tt). The deck now solves its operating point
with the `.ic` values held, and the bench fails when VCTRL at t = 0 is more than 2 mV off the
preset (0.0 mV at tt, 400 and 200 MHz).
