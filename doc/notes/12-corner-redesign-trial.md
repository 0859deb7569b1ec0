# A trial of the corner redesign

## Seen

A redesign for the corners was built and simulated as a whole before it went into the design:
a six-bit band bank (64 bands) with the stage and tap buffer sized for mismatch, the window
taken from a replica of the sampler (VSTAR +- dW) with PRESEL presets, the amplifier current
scaled by the band code's upper bits, full-size share dummies, and the model and loop benches
rewritten as plain decks. Every figure below is from `signoff sim` on the schematic of that
trial state, which is not this design: you cannot reproduce it from this commit.

| figure | tt | ss | ff |
|---|---|---|---|
| tp_lo_ns, line, nominal | 1.690 | 2.420 | 1.186 |
| tp_hi_ns, line, nominal | 5.96 or more (band 34) | 12.52 or more (band 52) | 5.639 |
| overlap_min_pct, line, nominal | 18.2 | 19.9 | 14.4 |
| spacing_err_pct, nominal | 0.48 | 1.00 | 0.26 |
| root at VREFL, model | 0.18 | -2.66 | 0.22 |

The band rows were met at every corner in nominal runs. Over 30 seeds at tt (a line-only deck),
the worst spacing was 5.62 % of Tp/8 (7 seeds over 4 %) and the worst skew 25.0 ps (11 seeds
over 10 ps). On the whole trial loop at tt the loop did not lock: A fell from 21 to 7, the root
rose to 0.90, the droop rose from 4.5 mV to 19.9 mV in 10 us, and the tap error was 66 ps with a
45.7 ps A/B split.

## Records kept from the trial

Attribution of the mismatch spread (a line-only deck at tt, band 0, four seeds a group with the
kit's `mm_ok=0` on every other device; spacing sigma and rise-fall sigma in ps, first-cut sizes):

| device group | spacing | rise-fall |
|---|---|---|
| tap_buf input | 6.2 | 7.7 |
| switching pmos | 2.3 | 6.9 |
| switching nmos | 2.0 | 2.0 |
| tap_buf output | 1.8 | 1.2 |
| starve nmos | 1.2 | 2.1 |
| starve pmos, dummies, bank switches | 0.3, 0.2, 0.2 | not run |
| all devices | 8.4 | 10.0 |

Three sizing attempts followed (spacing and skew sigma at tt): four times the tap-buffer input
area and larger switches gave 2.1 % and 5.5 ps; a pmos-led tap buffer gave 3.3 % and 10.2 ps;
a 12 x 0.2 um switching nmos with the first starve devices gave 1.7 % and 4.1 ps. Meeting 0.5 ps
an edge needs about four times the node load, about 7 pF on VCTRL and 1.2 mW in the line at tt.

Model agreement on the phase step (and the kick), model and loop at tt, first four on the
first-cut cells with the rewritten benches: the model in the search's band, 113 % (61 %); in the
loop's band, 76.1 % (21.1 %); with the measured share instant and a denser line curve, 66.7 %
(21 %); with TAP0's two pre-stages in the model, 31.2 % (37.1 %); on the trial cells, 151 %
(22.0 %), where the loop had not settled before the step.

## Cause

Three causes were found, and none was mended in the time the trial had.

- The mismatch sizing put about 1.5 pF of starve-gate capacitance on VCTRL, so B and A moved
  away from the values the share ratio and the amplifier were sized for.
- VSR, the replica's share capacitor, settles by about 1/70 of its error a cycle, so a search
  that starts soon after power-up presets from a window that sits 106 mV (27 C) to 307 mV
  (105 C) above the sampler's V*. The benches read that window at the operating point.
- The line bench with 64 bands cost about 75 core-minutes a nominal corner and 9 a mismatch
  sample, so it does not fit CI's budget or its 60-minute bench limit.

## Fix

The design keeps the four-bit line, the rppd window ladder and the first benches. The parts of
the trial that held on their own are in the design: the amplifier pull-up gated by its phase,
the balanced launch, the div2 reset and keepers, and the logic with its benches. The next
attempt at the corners must size the share ratio with the larger starve gates counted, settle
the window before the first probe (or read it from the settled replica in the benches), and
measure the band table on the line alone at Tp/50 so that a nominal corner fits in a few
core-minutes.
