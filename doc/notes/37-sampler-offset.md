# The samplers' A/B offset and the loop bench's threshold

## Seen

The sampler bench of the model command (schematic, 400 MHz) held phase A's V* under phase B's at
every corner. On main (9dbec3e) the bench printed:

| corner | V*_A (V) | V*_B (V) | V*_A - V*_B (mV) | held slope (mV/ps) | in time (ps) |
|---|---|---|---|---|---|
| ss | 0.5639 | 0.6040 | -40.1 | 4.675 | -8.6 |
| tt | 0.5897 | 0.6153 | -25.6 | 6.358 | -4.0 |
| ff | 0.6168 | 0.6379 | -21.1 | 9.687 | -2.2 |

These come from `signoff sim signoff/moltap.toml model --corner ss --out /tmp/offset/model_ss_base`
and the same with `tt` and `ff` (line `note: sampler: V* ...`).

The loop bench at 400 MHz printed split_ps 14.845 at ss and 11.410 at ff, and ripple_jitter missed its
8 ps limit at both corners. That split turned out to be mostly the bench's own threshold (The loop
bench's threshold, below).

## Cause of the V* offset

The V* offset comes from the tap splits. Each tap_split makes OUT through two inverters and OUTB
through an always-on transmission gate and one inverter. The note Tap split balance sized the first inverter so that OUT
and OUTB cross VDD/2 together. The two edges still differ in shape. OUTB's output inverter is driven
by the slow edge through the pass gate, so OUTB rises earlier at the bottom and later at the top. A
pd_amp ramps only once its IN switch (N2) is well on, near the top of the edge, so it starts later on
OUTB than on an OUT of the same VDD/2 time.

Each phase pairs one OUT with one OUTB, in opposite roles:

| phase | data amplifier | replica amplifier (sets the hold) |
|---|---|---|
| A | SP8 (OUT of the TAP8 split) | SP0B (OUTB of the TAP0 split) |
| B | SP8B (OUTB of the TAP8 split) | SP0 (OUT of the TAP0 split) |

In phase A the ramp starts early and the hold comes late, and in phase B the other way round, so the
two errors add up in V*_A - V*_B.

The table gives the times in the sampler bench at ss, taken from the TAP0 edge. They were read on the
samples nearest zero error, and the data side was corrected for each sample's error. The waveforms come
from the model run's own `sampler.sp`, run again with more nodes saved.

| time after TAP0 (ps) | phase A | phase B |
|---|---|---|
| data input at VDD/2 | 125.2 (SP8) | 125.2 (SP8B) |
| data input at 0.3 V | 109.1 | 102.7 |
| data amplifier output at 1.0 V | 223.4 | 229.0 |
| replica input at VDD/2 | 124.9 (SP0B) | 124.4 (SP0) |
| replica output at VDD - 0.3 V | 216.7 | 213.4 |
| hold (TRK at VDD/2) | 315.4 | 313.3 |

The data ramp of A starts 5.6 ps before B's, although both inputs cross VDD/2 at the same time. A's
hold comes 2.1 ps after B's. Together that is 7.7 ps, or 36 mV at the held slope. Both amplifiers
restore to VDD the same way before each ramp (VA and VB within 9 mV of each other). The phase
signals, share gates and wire loads of the two phases were read in the schematics and in the top's
wire file, and they are drawn alike.

## Fix

The first-stage pull-down N1 of tap_split is 0.95 um (it was 1 um). OUT then rises slower and a
little later, so an amplifier on OUT starts its ramp as late as one on OUTB. P1 mainly sets OUT's
falling edge, which no amplifier times, and it stays at 2 um.

Sampler bench on the fix (the loop command's model step, which runs the same sampler bench at the same
band and VCTRL):

| corner | V*_A (V) | V*_B (V) | V*_A - V*_B (mV) | held slope (mV/ps) | in time (ps) |
|---|---|---|---|---|---|
| ss | 0.5802 | 0.5875 | -7.3 | 4.679 | -1.6 |
| tt | 0.6051 | 0.5999 | +5.2 | 6.381 | +0.8 |
| ff | 0.6329 | 0.6219 | +11.0 | 9.641 | +1.1 |

The run is `signoff sim signoff/moltap.toml loop --corner ss --at fref_mhz=400 --out /tmp/offset/loop_ss`
and the same with `tt` and `ff`.

N1 for zero offset would be 0.939 um at ss, 0.958 um at tt and 0.967 um at ff, so 0.95 um leaves at
most 1.6 ps at any corner.

## Attempts

Each attempt is the model run's `sampler.sp`, run again with tap_split changed in a copy of the run's
`cells.spice`, at the band and VCTRL of that corner's model run.

| change to tap_split | corner | V*_A - V*_B (mV) |
|---|---|---|
| none | ss | -40.1 |
| N1 0.7 um | ss | +220.6 |
| N1 0.95 um | ss | -7.2 |
| N1 0.95 um | tt | +5.2 |
| N1 0.95 um | ff | +11.0 |
| P1 and N1 to 0.85 times (1.7 and 0.85 um) | ss | +54.1 |
| output pull-up P2 4 to 3.6 um | ss | -36.4 |

About 6.5 mV moves for each per cent of N1, with or without P1, so the offset is set by N1's drive of
the node between the two inverters and hardly by the first inverter's threshold. The output pull-up
barely matters.

## The loop bench's threshold

The loop bench finds its TAP0 and TAP8 edges at 0.6 V at every corner, because
`benches/moltap_bench.py` calls `loopfig.loop_errors` without the corner's supply, and that function's
default is 1.2 V. At ss (1.14 V) the level is 30 mV over VDD/2, and at ff (1.26 V) it is 30 mV under.
A phase pairs a TAP8 edge with a TAP0 edge of the other direction (phase A: TAP8 rises as TAP0
falls). An offset from VDD/2 therefore shifts e_A and e_B by equal amounts of opposite sign, and the
bench reports a split that the edges do not have. At tt the level is VDD/2 and the figures are right.

The table gives the loop bench at 400 MHz on main (9dbec3e) and on the fix. Each row was read from
the bench's own `loop.txt` on cycles 21 to 36, as the bench judges lock, once at 0.6 V as the bench
does and once at VDD/2. Every run locked.

| corner | commit | crossings at | tap8_err_ps | dj_pp_ps | split_ps | e_A (ps) | e_B (ps) |
|---|---|---|---|---|---|---|---|
| ss | main | 0.600 V | 17.278 | 14.905 | 14.845 | -2.40 | -17.24 |
| ss | main | 0.570 V | 11.014 | 2.331 | 2.268 | -8.71 | -10.98 |
| ss | fix | 0.600 V | 16.819 | 14.595 | 14.531 | -2.25 | -16.78 |
| ss | fix | 0.570 V | 10.570 | 2.053 | 1.985 | -8.55 | -10.53 |
| ff | main | 0.600 V | 12.370 | 11.419 | 11.410 | -12.37 | -0.96 |
| ff | main | 0.630 V | 8.936 | 3.975 | 3.966 | -8.93 | -4.97 |
| ff | fix | 0.600 V | 12.248 | 11.430 | 11.419 | -12.25 | -0.83 |
| ff | fix | 0.630 V | 8.815 | 3.991 | 3.980 | -8.81 | -4.83 |
| tt | main | 0.600 V | 11.801 | 0.912 | 0.889 | -11.79 | -10.91 |
| tt | fix | 0.600 V | 12.028 | 1.482 | 1.470 | -12.03 | -10.56 |

The runs are `signoff sim signoff/moltap.toml loop --corner ss --at fref_mhz=400 --out
/tmp/offset/loop_ss_main` on an export of main, `... --out /tmp/offset/loop_ss` on the fix, and the
same with `ff` and `tt` (schematic). The figures at 0.6 V are those that the bench printed. The
figures at VDD/2 were computed from the same `loop.txt` by a scratch script that is not kept, with
`loopfig.loop_errors(..., skip=6, vdd=VDD)` and `measure.lock_figures` on the first 37 cycles. The
bench also printed power_mw 0.7334 and 0.7333 (ss, main and fix), 1.2485 and 1.2485 (ff) and 0.9374
and 0.9372 (tt), and agree_pct 101.6 and 101.07 (ss), 57.67 and 58.555 (ff) and 80.873 and 71.809
(tt). The agreement is computed from the same errors, so at ss and ff it carries the same fault.

At VDD/2 the split is 2.0 ps at ss and 4.0 ps at ff, and ripple_jitter (dj_pp_ps) would be within 8 ps
at both corners on main already. Most of the closed-loop part in the attribution of the note The phases split at 200 MHz (Cause) (+15.1 ps
at ss, -5.7 ps at ff) is this threshold, and not the samplers.

## Why the V* offset barely moves the loop

The fix moved the split at VDD/2 by -0.28 ps at ss, +0.01 ps at ff and +0.58 ps at tt, for V*
offsets that moved by 7.0, 3.3 and 4.8 ps. At tt the split grew from 0.89 to 1.47 ps.

Both phases share one VCTRL, so in steady state the two shares step VCTRL up and down by about
B (V_A - V_B) / 2, with B near 0.015. A 40 mV difference of the held levels makes a VCTRL step of
0.3 mV between the A and the B launch. With a line slope near 1.8 ns/V for band 0 at ss, that is
0.5 ps of split, so the V* offset costs the loop little split.

## Other figures

The model command at each corner (`signoff sim signoff/moltap.toml model --corner ss --out
/tmp/offset/model_ss_fix`, and the runs of Seen for main) and the nominal line bench at tt (`signoff
sim signoff/moltap.toml line --corner tt --samples 0 --out /tmp/offset/line_tt_fix`, schematic) gave:

| figure | corner | main | fix |
|---|---|---|---|
| loop_root | ss | 0.8111 | 0.8109 |
| loop_root | tt | 0.7049 | 0.7038 |
| loop_root | ff | 0.6841 | 0.6855 |
| standby_relock (ps, 105 C) | ss | 8.547 | 5.032 |
| standby_relock (ps, 105 C) | tt | 10.977 | 12.054 |
| standby_relock (ps, 105 C) | ff | 14.385 | 16.18 |
| phase_skew_ps (nominal) | tt | 6.118 | 3.686 |
| spacing_err_pct | tt | 4.328 | 4.327 |

The ss loop_root was already outside its bounds on main. Of the other rows that the two commands
print, random_jitter at tt went from 1.2857 to 1.2858 ps, band_cover_high from 5.2808 to 5.2813 ns
and band_overlap from 11.573 to 11.614 %, and the rest printed the same.

## What is left

- `benches/moltap_bench.py` must pass the corner's supply to `loopfig.loop_errors` (`vdd=c.vdd`),
  and `loopfig.loop_errors` should not default to 1.2 V. Every loop figure at ss and ff (tap8_err_ps,
  dj_pp_ps, split_ps and the agreement) must be rerun after that change. The 200 MHz figures at ss and
  ff in the note The phases split at 200 MHz carry the same error, while those at tt do not.
- The tap splits are balanced at the amplifier's own switching point only to within 1.6 ps over the
  corners, because the shape of the OUTB edge does not follow the corner exactly as N1 does.
