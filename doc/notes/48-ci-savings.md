# CI time of the line-alone reads

## Seen

In three mismatch samples of the line bench at tt (`signoff sim signoff/moltap.toml line --corner tt
--samples 3`, commit 6db27d0, schematic) the line-alone reads took 66.5 s of ngspice CPU a sample,
9.3 reads, against 60 s for the whole-moltap run. Band 0 at VREFH was simulated in every sample,
although band 0 early at VREFL already settles that reading. A read whose delay was not yet bounded
by the readings before it ran up to 10 ns past its last edge at TAP8 (band 3 at VREFL stopped at
34.3 ns, and its fourth edge was through TAP8 at 24.4 ns). The model and loop benches read the
line alone through the same code, 14 and 15 reads a run at tt.

## Cause

Each read's stop time comes from its guess with a stretch of 1.3, and the first guess at a VCTRL
without readings is twice Tp, or the band below scaled by the code.

## Change

- `find_band` (the band rule's search) simulates band 0 at VREFH only where band 0 is late at VREFL.
  The rule's own reads and its answer are unchanged, because the later reading settles the earlier.
- A read first runs to a shorter stop where the readings give a bound: a band no lower at a VCTRL no
  higher, or the nearest band below at the same VCTRL grown by 1.5 times the slope of `TOP_GUESS`.
  The bound takes the guess's place in the stop time, stretch included. The stop time does not move
  the time points before it, so the read is kept when its last TAP8 crossing lies three time steps
  or more before the stop. Otherwise the read runs again to the full stop time, and the line bench
  prints how often that happened.

The edges of each read, its time step and the band rule are unchanged, so every reading is the same
number as before, and no figure's resolution enters.

## Figures before and after

Every figure that these runs print is the same to the last printed digit (schematic, tt):

| run | before | after |
|---|---|---|
| `line --corner tt --samples 30` | clean-clone run of 1d3c7ea, whose circuit is that of 6db27d0: spacing 3.206 to 8.555 %, skew 0.524 to 40.296 ps | commits ec965ce and 61d5d53: spacing and skew of each of the 30 samples equal, band 9 in each |
| `line --corner tt --samples 3` | commit 6db27d0 | the 30-sample run: nominal figures and every `rule:`, `search:` and `final` line of samples 1 to 3 equal, bar band 0 at VREFH, now printed as settled by the other readings |
| `loop --corner tt`, 400 MHz | commit 6db27d0: locked 1, `tap8_err_ps` 13.721, `dj_pp_ps` 2.990, `power_mw` 1.0021, `agree_pct` 38.007 | commit ec965ce: every printed line equal |
| `loop --corner tt --at fref_mhz=200` | commit 6db27d0: locked 1, `tap8_err_ps` 24.407, `root_lo` 0.1464, `root_hi` 0.7839 | commit 61d5d53: every printed line equal |

ngspice CPU is noisy on a shared machine: the loop deck at 400 MHz, the same transient before and
after with 17884 time points, took 428.5 s and 380.8 s. The table therefore gives the time points
of the line-alone reads as well, which do not depend on the load.

| line-alone reads | reads | time points | ngspice CPU (s) |
|---|---|---|---|
| line, samples 1 to 3, before (6db27d0) | 28 | 14245 | 199.6 |
| line, samples 1 to 3, after (ec965ce) | 25 | 11122 | 151.7 |
| line, 30 samples, after | 241 | 108994 | 1451 |
| loop, 400 MHz, before (6db27d0) | 14 | 7473 | 92.3 |
| loop, 400 MHz, after (ec965ce) | 13 | 6026 | 74.4 |
| loop, 200 MHz, before (6db27d0) | 15 | 8529 | 110.0 |
| loop, 200 MHz, after (61d5d53) | 14 | 6983 | 92.2 |

The reads of a sample take about 22 % fewer time points and one run fewer, about 18 s of CPU a
sample, or 6 to 9 core-minutes over the 30 samples. A loop run saves about 18 s, about 2
core-minutes over the six runs. The model bench was not run; it reads the same band rule and line
curve as the loop bench, so expect about the same saving over its six runs.

At ec965ce the early stop used 1.25 delays from launch to TAP8 without the stretch. In the 200 MHz
loop run at that commit one early stop missed, because launch to TAP8 took 1.5 delays there, and the
read ran again in full. Commit 61d5d53 keeps the stretch, which adds about 1 ns to each bounded
read at 400 MHz. The 30-sample run spans both commits (samples started after 61d5d53 ran with its
stop), and none of its early stops missed.

## Tried and dropped

- A coarser time step for the reads (hand-run copies of the sample's decks at 6db27d0, not kept).
  Band 5 at VREFL of sample 1 read 2510.4 ps at Tp/50, 2501.1
  ps at Tp/100, 2497.9 ps at Tp/200 and 2542.3 ps at Tp/25. A coarser step moves the reading by
  more than the distance of some readings from Tp (sample 2 read band 5 at VREFL 0.7 ps short of
  Tp), so the band could change.
- A stop inside the run (`stop when time > ...`, then `resume`). The stop adds a time point, and the
  fourth edge of band 3 at VREFL in sample 1 moved by 9 ps. A stop on a node's level moved the first
  edge by 6 ps.
- Moving a read's second edge earlier, so that a short guess costs less waiting. Moving it by -1.5,
  -2.5 and +8 ns changed band 5 at VREFL of sample 1 by +0.9, +0.7 and -0.8 ps. This is a smaller
  change, but it is not zero, so the rule's band would have had to be checked again on every sample.
- In the loop bench at 200 MHz, a sampler sweep over the errors within 25 ps and one early error,
  because no row at 200 MHz uses the held table. It saved about a fifth of the sweep's time points
  (11918 to 9306 at tt) and kept tt and ss (`root_lo` 0.1466 against 0.1464 at tt, the same at ss).
  At ff `root_lo` moved from 0.3268 to 0.3075 and `root_hi` from 0.8412 to 0.8351 (`loop --corner
  ff --at fref_mhz=200` at commit 1b0a015, which the branch no longer holds, against the clean-clone run of 1d3c7ea, whose circuit is that of 6db27d0).
  The two sweeps of the tt run before the change gave held slopes within 0.08 % of each other, which
  is about 0.0007 on `root_lo`, so the ff shift lies outside the measurement's resolution.
- A better first guess at a VCTRL without readings, so that the first edge waits less. This was not
  tried: it moves the edges, and so each reading by about 1 ps as above. Three reads a sample start
  without one (band 0 at VREFL, the first band at VSTAR and at VQH), and each waits about 5 ns more
  than its edge needs at tt, about 2 core-minutes over the 30 samples.
