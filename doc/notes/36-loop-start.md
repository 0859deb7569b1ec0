# The loop bench starts from the circuit's own preset

## Seen

The loop bench preset VCTRL and the inner node of CCTRL with `.ic` at v0 = v_lock - 170 ps / K_DL,
held PRE low and SHARE_EN high from t = 0, and left the first six TAP0 edges out of the error
series (note 34). It checked VCTRL only at t = 0. By the first counted launch the preset was gone,
and the first counted error was a few tens of picoseconds instead of the 170 ps that the bench
meant to set, so no run showed the loop pulling in from a known error.

| run (schematic) | v0 (V) | VCTRL at the first counted launch (V) | first counted error (ps) |
|---|---|---|---|
| tt, 400 MHz | 0.6300 | 0.6825 | -9.5 |
| tt, 200 MHz | 0.6101 | 0.6190 | +24.9 |
| ss, 400 MHz | 0.6422 | 0.6935 | +32.1 |
| ff, 400 MHz | 0.6394 | 0.7058 | -1.6 |

## Cause

The `.ic` holds VCTRL only through the operating point. At tt and 400 MHz VCTRL rose from
0.630 V to 0.640 V by 0.5 ns and to 0.652 V by 2 ns, before the first TAP0 edge at 4.3 ns. SHARE_EN
was high from t = 0 and both amplifier outputs were preset at VDD (a late reading), so the shares
of those levels are the likely cause. The old deck did not record SHR_A and SHR_B. With SHARE_EN
low and PRE high (below), VCTRL stays within 1 mV of PREV through the same cycles. The six edges
left out then gave the loop time to pull in. The kick capacitor (40 fF from a stepped source)
also sat on VCTRL for the whole run.

## Fix

The bench now starts the way the logic does. PRE is driven high through 1 kohm from t = 0, so
cs_filter holds VCTRL at PREV (VSTAR through one rppd square) while bias, the dividers and the
amplifiers settle with SHARE_EN low. There is no `.ic` on VCTRL or CCTRL. After K_RELEASE = 4 CLK
cycles, PRE falls and SHARE_EN rises with 60 ps edges, 0.3 ns before the TAP0 edge that the
sampler bench predicts. At that point the share of the cycle before has closed and the next one
opens about 0.27 ns after TAP0. That TAP0 edge is the first counted launch.

The bench fails unless all of the following hold:

- VCTRL equals PREV at t = 0 within 2 mV, and the kick capacitor starts at VDD.
- VCTRL at the first counted launch is within 2 mV of PREV as it stood just before PRE fell.
  PREV follows PRE's edge through the preset gate at once (about -28 mV, then +64 mV, settling over
  a few ns), so it is read 50 ps before PRE leaves 0.99 VDD.
- The first counted error, printed as `start_err_ps`, is 100 ps or more in size and has the sign
  that the bench set.

At VSTAR, the rule's band starts the loop within a few tens of picoseconds of Tp. The bench therefore
starts at 400 MHz in the nearest slower band and at 200 MHz in the nearest faster band, counting the
rule's band itself, whose line delay at VSTAR lies 150 ps or more past Tp. The loop locks in that band,
so in the `loop` command the line curve, sampler, share bench and model are taken in that band and
at its lock point. The `model` command keeps the rule's band.

The kick capacitor (110 fF, charged to VDD by `.ic`) now joins VCTRL through a transmission gate
(nmos 8 um, pmos 16 um) whose gates are switched through 50 ohm, in the same gap between shares as
the release. The gate's own charge injection is part of the kick. The kick is read 0.3 ns after the
gate switches, before the next share opens. At tt it is 16.4 mV, as before.

## Figures

Runs are on the schematic. Before: `signoff sim signoff/moltap.toml loop --corner CORNER` with
`--at fref_mhz=200` for 200 MHz, on the bench before this change. After: the same command on this
bench, with `--at fref_mhz=400` for 400 MHz.

| run | band | start_err_ps | locked | tap8_err_ps | dj_pp_ps | split_ps | power_mw | agree_pct (step, kick) |
|---|---|---|---|---|---|---|---|---|
| tt 400, before | 4 | (-9.5) | 1 | 11.80 | 0.91 | 0.89 | 0.937 | 80.9 (80.9, 41.6) |
| tt 400, after | 5 | +224.9 | 1 | 8.06 | 13.30 | 13.17 | 0.956 | 77.6 (77.6, 20.8) |
| tt 200, before | 15 | (+24.9) | 0 | 53.45 | 58.70 | 58.68 | 0.652 | |
| tt 200, after | 15 | -386.3 | 0 | 53.44 | 58.65 | 58.63 | 0.652 | |
| ss 400, before | 0 | (+32.1) | 1 | 17.28 | 14.91 | 14.85 | 0.733 | 101.6 (101.6, 28.5) |
| ss 400, after | 0 | +237.3 | 1 | 17.25 | 14.88 | 14.84 | 0.733 | 103.6 (103.6, 17.4) |
| ff 400, before | 12 | (-1.6) | 1 | 12.37 | 11.42 | 11.41 | 1.249 | 57.7 (57.7, 49.3) |
| ff 400, after | 13 | +131.2 | 1 | 12.01 | 23.81 | 23.74 | 1.268 | 76.3 (76.3, 18.6) |
| ss 200, before | 8 | (+8.0) | 1 | 47.22 | 51.06 | 51.00 | 0.500 | |
| ss 200, after | 6 | -337.3 | 0 | 70.00 | 70.53 | 70.31 | 0.480 | |
| ff 200, after | 15 | -2102.4 | 0 | 278.82 | 320.59 | 86.80 | 0.762 | |

A start error in parentheses is the first counted error of the old bench, which nobody set. The
old bench was not run at ff and 200 MHz. There, band 15 is 2.1 ns short of Tp at VSTAR because the
line's range ends below 5 ns at ff, so the loop cannot lock.

The new start does not move the lock figures in a given band. At ss, where the start band is the
band the old bench used, they agree within 0.04 ps. At tt, the committed deck was also run directly in
band 4 with `ngspice -b loop.sp` (its `.param` line set to `bcode=4`, `tstop=110n` and the kick after
the stop time) and measured with the bench's functions by a scratch script that is not part of the
project. That run started 42.7 ps late, too little for the bench, and gave tap8_err_ps 11.80, dj_pp_ps
0.91 and split_ps 0.89, the figures of the old bench.

The start band moves them, though. The loop locks in the start band, outside the window (lock_pos
1.52 at tt and 1.16 at ff), and there phases A and B settle further apart: split_ps is 13.2 ps in
band 5 at tt against 0.9 ps in band 4, 23.7 ps in band 13 at ff against 11.4 ps in band 12, and
70.3 ps in band 6 at ss and 200 MHz against 51.0 ps in band 8. The ripple-jitter row is therefore
missed at tt as well, and the loop no longer counts as locked at ss and 200 MHz. In the product the logic would not raise LOCK
there, because LOCK needs VCTRL inside the window.

VCTRL at the first counted launch was within 0.8 mV of the preset in every run: +0.22 mV at tt,
+0.63 mV at ss and -0.63 mV at ff (400 MHz), and -0.72, -0.33 and -0.07 mV at 200 MHz. The release
is placed from TAP0's lag in the sampler bench, which runs at the lock point and not at the preset.
So at 200 MHz, where the start band's line is faster at the preset, the first counted TAP0 edge came
0.21 ns (tt) and 0.11 ns (ff) after the release instead of 0.3 ns. A TAP0 edge ahead of the release
would be caught by the 2 mV check, because a share would then land before the first counted launch.

## Cost

The loop deck runs as long as before. At tt and 400 MHz it took 12425 time points against 12393
before, and at 200 MHz 12102 against 12096. The two tt 400 MHz decks were also run side by side
with `/usr/bin/time -v ngspice -b loop.sp`, both on this tree's cells. The new deck took 340 s of CPU
and the old one 344 s. The start band costs one extra line run where the band rule has not already
read it at VSTAR (band 5 at tt and band 13 at ff, both at 400 MHz). It costs none at ss and 400 MHz
or at 200 MHz. Its line curve,
sampler and share runs replace those of the rule's band, which the `loop` command no longer runs.
The extra line run took 7 s at tt and 6 s at ff.

## Preset select

### Seen

bias could only make PREV at VSTAR, so the bench above had to start outside the rule's band to get
a start error of 100 ps, and the loop then locked outside the window. The logic drives PRESEL[1:0]
with PRE, and the circuit had no input for it.

### Fix

bias now has the inputs PRESEL0 and PRESEL1. R2 of the window ladder is split into R2A and R2B, and
the new tap VQH lies between them, midway between VSTAR and VREFH. Each half is 5.12 squares rather
than 5.25, because a split adds two resistor heads. A tree of kit transmission gates (nmos 2 um,
pmos 4 um) with two decode inverters picks PREV from VREFL (0), VSTAR (1), VQH (2) or VREFH (3),
and the rppd square of PREV is kept after the tree. The top `moltap` has PRESEL0 and PRESEL1 after
PRE. Every deck that needs no particular preset drives PRESEL = 1 (VSTAR) through 1 kohm.

An operating point of bias alone at tt (a scratch deck, schematic) gave these levels:

| level | one-piece R2 (V) | split R2, PRESEL = 1 (V) |
|---|---|---|
| VREFL | 0.597246 | 0.597209 |
| VSTAR | 0.661018 | 0.660977 |
| VQH | | 0.692899 |
| VREFH | 0.724791 | 0.724820 |
| PREV | 0.661018 | 0.660977 |

PREV equals the selected level within 0.1 mV for each of the four codes.

The loop bench again starts in the rule's band, and the model is taken there. At 400 MHz PRESEL is 0
(VREFL, a late start) and at 200 MHz it is 3 (VREFH, an early start). The release, the start checks
and the kick switch are as above. The bench also fails unless PREV at t = 0 equals the selected
level of the window deck within 2 mV. The window deck now reads VQH from the circuit.

### Figures

Runs are on the schematic, with `signoff sim signoff/moltap.toml loop --corner CORNER --at
fref_mhz=F`. The 400 MHz runs were made on the tree before main's loop-error and sampler-sweep
changes were merged in (commit 0c24202). The 200 MHz runs are on the tree after that merge.

| run | band | start_err_ps | locked | tap8_err_ps | dj_pp_ps | split_ps | power_mw | agree_pct (step, kick) |
|---|---|---|---|---|---|---|---|---|
| tt 400 | 9 | +366.73 | 1 | 14.935 | 4.112 | 4.002 | 0.9669 | 66.6 (66.60, 23.55) |
| ss 400 | 0 | +291.99 | 1 | 33.478 | 15.43 | 15.106 | 0.7281 | 2473 (2473.35, 255.65) |
| ff 400 | 23 | +272.86 | 1 | 10.535 | 7.108 | 7.065 | 1.3054 | 50.3 (50.32, 33.13) |
| tt 200 | 31 | -395.33 | 1 | 36.348 | 38.443 | 38.381 | 0.7013 | |
| ss 200 | 14 | -466.94 | 0 | 55.302 | 55.478 | 55.293 | 0.5078 | |
| ff 200 | 60 | -278.18 | 1 | 16.257 | 13.330 | 13.314 | 1.0002 | |

VCTRL at the first counted launch was within 2 mV of PREV in every run: +0.62 mV at tt,
+1.22 mV at ss and +0.51 mV at ff (400 MHz), -0.65 mV at tt, -0.58 mV at ss and +0.06 mV at ff (200 MHz). Every run locked inside the window (lock_pos 0.24 at tt, 0.46 at
ss and 0.24 at ff), and ripple and split came back near the figures of the rule's band. At ss the
model in band 0 has A = 365 and a growing root, so its agreement figure there does not describe the
transistor loop, which locked.

At 200 MHz the loop locks at ff (ripple 13.3 ps, above the 8 ps row) and at tt, but misses the tap8-error and ripple rows there (36.3 and 38.4 ps),
and at ss it does not count as locked (tap8_err_ps 55.3). Both runs start in the rule's band with
PREV at VREFH, so the split between phases A and B (38.4 and 55.3 ps) is the rule band's own.

## Time step

The loop deck ran with a fixed 20 ps maximum time step, which is Tp/125 at 400 MHz, where a jitter
figure asks for Tp/200. The kit's models do not limit the step by their own truncation error at
the default tolerances, so the step that the deck allows sets the accuracy of an edge time. A
line-alone delay of about 2.3 ns read 15 ps long at 50 ps (Tp/50) against 5 ps, 6 ps long at
25 ps and 1.5 ps long at 12.5 ps (band 0, 4 and 9 at tt, mismatch sample 1 of the line bench,
decks of commit e818454 run by hand). The rise and the fall moved by different amounts, by up to
7 ps at Tp/50.

The deck now takes its maximum step from the period, Tp/200: 12.5 ps at 400 MHz and 25 ps at
200 MHz. The sampler deck, whose held levels the model reads, follows the same rule (it ran at a
fixed 10 ps). At tt (`signoff sim signoff/moltap.toml loop --corner tt`, schematic) the figures
moved as follows from commit e818454 (20 ps) to commit 4a9e924 (Tp/200). The sampler deck's step
changed in the same commit, so the model's parameters, and with them agree_pct, moved as well; the
band and the preset did not.

| run | figure | 20 ps step | Tp/200 |
|---|---|---|---|
| tt, 400 MHz | tap8_err_ps | 14.41 | 14.22 |
| tt, 400 MHz | dj_pp_ps | 3.38 | 2.77 |
| tt, 400 MHz | agree_pct | 67.7 | 66.8 |
| tt, 400 MHz | loop deck CPU | 291 s | 397 s |
| tt, 200 MHz | tap8_err_ps | 36.3 | 39.2 |
| tt, 200 MHz | split_ps | 38.4 | 40.2 |
| tt, 200 MHz | loop deck CPU | 260 s | 225 s |

The line-alone reads of the band table and the band rule still run at Tp/50, so their delays read
about 0.6 % long. Their decisions are taken against that reading, and the whole line, where
spacing and skew are read, runs at Tp/200.
