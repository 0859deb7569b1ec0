# Window comparators

## Seen

The window bench (`benches/vwin.sp`, two DC sweeps of VCTRL through the window, VREFH and VREFL
from the bias block, each trip read against the nominal ladder) found that both flags of the
earlier vwin set about 9 mV inside the window at every corner, and that the cell had no
hysteresis. These figures are from commit 25edd4a, schematic, `signoff sim signoff/moltap.toml
vwin --corner tt,ss,ff --samples 0` and `signoff sim signoff/moltap.toml vwin` (30 seeds at tt):

| figure (mV) | tt | ss | ff | 30 seeds at tt |
|---|---|---|---|---|
| HI sets, from nominal VREFH | -9.08 | -10.79 | -8.94 | -25.63 to +4.20, sigma 7.37 |
| LO sets, from nominal VREFL | +9.03 | +10.51 | +8.73 | -1.56 to +21.05, sigma 5.58 |
| hysteresis, HI and LO | 0.03, -0.03 | 0.03, 0.03 | -0.02, -0.01 | -0.03 to +0.04 |
| worst setting error (window_trip, at most 20) | 9.08 | 10.79 | 8.94 | 25.63, 4 of 30 over 20 |

The hysteresis that these runs print is the sweep's step of 0.2 mV, no more. The bench's first
form, a transient ramp at 10 mV/us (commit 377b39f), read the same: -9.02 and +8.94 mV at tt and
25.6 mV at the worst seed.

To see the A/B alternation, the filter deck of the Fix below was run by hand on the earlier cell
at tt (schematic, commit a5a60a4 with the earlier vwin netlist, VCTRL saved in place of the
filtered input, which that cell lacks). Under a 6.6 mV alternation at 100 MHz, HI switched 63
times instead of 5. It followed the alternation 59 times while the mean of VCTRL crossed VREFH.
CLK_LOGIC reads HI always on the same phase, so it takes such a run of pulses as a steady trip or
as none.

## Cause

Each comparator was a five-transistor stage of 0.5 um long devices at about 3.5 uA, with a gain of
15 at its balance, followed by an inverter that switched with its input at 0.57 V, 133 mV below
the 0.70 V at which the mirror balances (DC sweeps of the earlier cell at tt, by hand). The first
stage had to move its input by about 9 mV before the inverter switched, towards the inside of the
window for both flags. The 2 x 0.5 um pair and the
1 x 0.5 um mirror set the spread of 7.4 and 5.6 mV sigma. The pair's gates sat on VCTRL itself and
nothing held a flag once it had switched, so any ripple across a threshold reached HI or LO.

## Fix

cells/vwin.sch now has, for each comparator:

- a 4 x 1 um nmos pair and a 2 x 1 um pmos mirror. The mirror runs in stronger inversion than the
  pair (gm 0.6 of the pair's), so its mismatch counts at about half at the input.
- a second stage whose pmos is a copy of the mirror's output device, with a long sink (0.3 x 60 um,
  gate on VDD). It switches where the first stage's output meets the mirror's diode level, so the
  first stage's low gain no longer sets an offset.
- a 0.6 um mirror leg that a switch joins to the first stage's output while the flag is set, for
  10 mV of hysteresis at tt.
- an rppd resistor of about 200 kohm and a 7 x 7 um cap_cmim ahead of both comparators' VCTRL
  inputs, 27 ns at tt.

The gate area is 39 um2 a comparator against 5.6 um2 before, most of it in the long tail and
sink devices. The filter's capacitor (49 um2) and resistor (0.5 x 390 um) come beside it. The two comparators draw 4.8 uA at tt (7.6 uA before).
"Bias and window" in the design description gives the figures of the new cell: both flags set
within 0.5 mV of their references at tt, ss and ff, the hysteresis is 9.5 to 11.7 mV, and the
worst setting error over the 30 seeds is 7.46 mV (window_trip met, commit a5a60a4). Under the
alternation HI switches once, at the same mean level as without it, and a drift of 120 mV/us
sets HI 71 ns after VCTRL passes the setting level at tt.

The window bench reads the static trip from two DC sweeps, which cost less than a transient
ramp slow enough to read it. At 1 mV/us the transient form of the same deck reads every trip
within 0.25 mV of the sweeps. At 10 mV/us, the ramp of the first form, the flags set about 1 mV
late and the hysteresis reads 2.6 mV wide, because the comparators slow down as their overdrive
shrinks. The bench costs about 1.0 core-minute over its 3 corners and 30 seeds (59 s of CPU with
signoff's own share), and vwin_filter 13 s over its 3 corners.

## What else moved

The loop bench at tt (commit a5a60a4) locks at 400 and 200 MHz. tap8_err is 17.8 and 32.1 ps,
the ripple 3.9 ps, the split 3.5 ps and the power 0.959 mW, against 17.3, 32.1, 3.6, 3.5 ps and
0.962 mW in the clean-clone run of commit 1fa31c1. agree_pct moves from 68.0 to 70.6 %.

The model command moved more, through its share bench. That bench starts with `uic`, which the
pending item share_bench_start already lists. The bench now presets the filter node to v0 with
VCTRL, but `uic` also starts the kit rppd's internal nodes at 0 V, and those cannot be preset. An
rppd and a cap_cmim alone, with VCTRL held at 0.677 V, showed the filter node at 0.543 V 0.1 ns after
the start (hand run, tt). VCTRL itself falls 0.11 V below v0 in the first nanosecond, as before.
The filter then settles towards VCTRL through the bench's reading windows. The change moves the
share charge it reads and the droop, and the figures computed from them:

| figure | tt | tt, 105 C | ss | ff | ff, 105 C |
|---|---|---|---|---|---|
| B | 0.01481 to 0.01475 | 0.01471 to 0.01458 | 0.01544 to 0.01534 | 0.01414 to 0.01400 | 0.01405 to 0.01391 |
| share_offset_mv | 126.7 to 141.8 | 93.5 to 127.6 | 97.9 to 128.0 | 189.6 to 175.8 | 145.1 to 171.4 |
| droop_mv | 1.96 to 4.20 | 2.60 to 4.73 | -0.11 to 2.36 | 5.76 to 7.48 | 12.08 to 13.21 |
| vstar_offset_mv | 73.2 to 88.3 | 59.7 to 93.8 | 54.0 to 84.1 | 118.4 to 104.6 | 112.4 to 138.8 |
| root (loop_root) | 0.6405 to 0.6444 | 0.6938 to 0.7003 | 0.6299 to 0.6390 | 0.6603 to 0.6615 | 0.6536 to 0.6610 |
| static_err_ps | -11.5 to -14.0 | -6.3 to -12.4 | -13.6 to -22.8 | -14.7 to -12.6 | -16.1 to -20.9 |
| relock_err_ps (standby_relock at 105 C) | 8.88 to 11.02 | 6.63 to 11.86 | 12.56 to 18.89 | 12.16 to 10.62 | 15.12 to 18.19 |

The first value of each pair is the clean-clone run of commit 1fa31c1 and the second is commit
a5a60a4 (`signoff sim signoff/moltap.toml model --corner tt`, then `--corner ss,ff`). Every row
still holds, but standby_relock keeps only 1.1 ps at ss. These shifts come from the bench's start
and not from the circuit, since the loop bench, which starts from an operating point, hardly
moved. A share bench that starts from an operating point (share_bench_start) will read the filter
at rest.
