# The line bench's search and its cost

## Seen

A mismatch sample of the line bench took about 3.7 core-minutes (commit e818454, tt): 14 to 18
line-alone reads for the band rule and the first VCTRL, about 7 s each, then three or four
whole-moltap runs of about 37 s, each from the operating point. The 30 samples were about
110 of the run's 230 to 260 core-minutes.

With VCTRL held, the whole run's figures still drift after the sixth launch: in one sample at tt
(band 9, 0.681 V) the skew read 0.21, 1.78, 1.93 and 2.39 ps at the launches after CLK_IN's
rising edges 6, 9, 12 and 15, and the delay grew by 1.3 ps over the same edges, while the spacing
moved by 0.01 % (hand-run copy of the bench's deck, commit 4a9e924, not kept).

## Cause

The band rule's reads were simulated one by one, although most of them are settled by the others:
a band's delay rises with the band and falls with VCTRL. Every whole run carried its own warm-up of
five launches, and the VCTRL search took a new run for each step. The drift is the slow settling of
the floating bank plates and of the bias under a steady launch train.

## Fix

- The bench finds the rule's band with the readings that decide it (`model/bandrule.py`,
  `find_band`): it simulates the readings next to where the line crosses Tp at VREFL and at VSTAR
  and infers the rest, then runs the logic's rule on them. `tests/test_bandrule.py` checks the
  same band and the same reads of the rule over 153 periods on the project's tt and ss line
  tables. A sample now simulates about 9 readings.
- One whole run searches VCTRL itself. It pauses after each window of two launches, reads the
  delay, moves VCTRL by the secant and resumes (`search_control` in `benches/line_bench.py`),
  and it reads every figure from the second window or a later one, so that the drift above is
  nearly the same in every sample.
- The launches are counted from CLK_IN's rising edges, which do not depend on whether the reset
  release toggles the launch.

A sample now costs 1.9 core-minutes (the clean-clone run of README, Results). Its figures moved by
the drift: two seeds read 4.11 and 6.87 % of spacing and 2.84 and 4.30 ps of skew against 4.13
and 6.88 % and 1.33 and 5.85 ps from the launch after the sixth clock edge.
