# The phases split at 200 MHz (open)

**Seen:** the loop bench (schematic) settles with phase A and phase B apart. At 200 MHz and tt the
split is 58.7 ps, past the lock detector's 50 ps bound, so lock_200mhz fails. At 400 MHz the split
is 14.8 ps at ss and 11.4 ps at ff, and ripple_jitter, which then equals the split, misses its
8 ps limit. At 400 MHz and tt the phases stay within about 1 ps (not rerun here).

| run | band | VCTRL at lock (V) | e_A (ps) | e_B (ps) | split_ps | dj_pp_ps | locked |
|---|---|---|---|---|---|---|---|
| tt, 200 MHz | 15 | 0.6205 / 0.6176 | +5.22 | -53.45 | 58.675 | 58.675 | 0 |
| ss, 400 MHz | 0 | 0.7055 / 0.7059 | -2.38 | -17.22 | 14.845 | 14.905 | 1 |
| ff, 400 MHz | 12 | 0.7116 / 0.7118 | -12.37 | -0.96 | 11.410 | 11.419 | 1 |
| tt, 400 MHz | 4 | 0.6832 / 0.6835 | -11.80 | -10.89 | 0.889 | 0.912 | 1 |
| ss, 200 MHz | 8 | 0.6556 / 0.6543 | +3.80 | -47.15 | 51.003 | 51.058 | 1 |

These runs are `signoff sim signoff/moltap.toml loop --corner tt --at fref_mhz=200`, and the same
with the other corners and periods, on commit f7eb592. The two VCTRL figures are those at the
launches of phase A and phase B in the last cycles. At ss and 200 MHz the loop locks, but only
because its worst error (47.2 ps) stays 2.8 ps inside the bound.

## The split deck

`benches/split.sp` holds the top `moltap` open (sharing off) at one band with VCTRL through 100 ohm,
CLK_IN through 50 ohm with 60 ps edges and the band bits through 1 kohm, every controller tap
loaded by four kit flip-flop clock pins. It follows one rising and one falling launch down the chain and
prints, at VDD/2:

| figure | meaning |
|---|---|
| d_launch, d_np, d_n0, d_tap0 | high time less Tp of LAUNCH, of the node after the first pre-stage, of node 0 and of TAP0 |
| line_rise, line_fall | node 0 to node 8, for each edge direction |
| tap_rise, tap_fall | TAP0 to TAP8, for each edge direction |
| e_a, e_b, split | the errors at the taps as the loop bench pairs them, and e_a - e_b |
| split_predicted | (tap_rise - tap_fall) - 2 d_tap0 |
| es_a, es_b, split_sampler | the same errors at the sampler inputs (SP8 against SP0B, SP8B against SP0) |

You run it with `python3 benches/split_run.py --corner tt --fref 200 --band 15 --vc 0.619 --out
/tmp/split/x`. The runner adds the corner's model sections from `$PDK_ROOT` and the cell netlists
from `build/cells`, and it fails if VCTRL misses its preset at t = 0 or the run stops short.
`--rvc` changes the VCTRL source resistance.

Because both phases share one VCTRL, the split at the taps is the sum of the edge differences
along the chain, each taken with its sign:

- the launch, -2 d_launch
- the two pre-stages, -2 (d_n0 - d_launch)
- the eight line stages, line_rise - line_fall
- the tap buffers of TAP0 and TAP8, (tap_rise - tap_fall) - (line_rise - line_fall) - 2 (d_tap0 - d_n0)

The closed loop adds what the samplers and the shares do to VCTRL between an A cycle and a B
cycle. The deck cannot see that part, so it is the loop's split less the deck's.

## Cause

Attribution on commit f7eb592, in ps of e_A - e_B. The first five rows are at the loop's lock
points (VCTRL 0.620, 0.7057, 0.7117, 0.6833 and 0.6550 V in their order). The last row is at band 1 and 0.65 V, where the launch was balanced (The launch
fell 11 ps later than it rose, Measurements).

| corner, Tp | launch | pre-stages | line | tap buffers | deck split | tap splits | loop less deck | loop split |
|---|---|---|---|---|---|---|---|---|
| tt, 5 ns, band 15 | -16.9 | +99.9 | -9.4 | -25.4 | +48.3 | -0.5 | +10.3 | +58.7 |
| ss, 2.5 ns, band 0 | -19.2 | +9.0 | -4.0 | +14.0 | -0.3 | -2.5 | +15.1 | +14.8 |
| ff, 2.5 ns, band 12 | -7.1 | -15.4 | -1.5 | +18.1 | -5.8 | +0.2 | -5.7 | -11.4 |
| tt, 2.5 ns, band 4 | -16.8 | +8.3 | -3.6 | +7.4 | -4.6 | -0.0 | +3.7 | -0.9 |
| ss, 5 ns, band 8 | -19.4 | +67.5 | -8.9 | -7.4 | +31.8 | -2.6 | +19.1 | +51.0 |
| tt, 2.5 ns, band 1 | -16.8 | +22.3 | -5.5 | -5.4 | -5.4 | -0.2 | | |

The tap-splits column is split_sampler less split, the difference that the tap buffers ITAP0 and
ITAP8 and the two tap_split cells add at the sampler inputs. Nearly all of the pre-stage part
comes from the first pre-stage (d_np - d_launch = -51.0 ps at tt and 200 MHz, and node 0 adds
only -1.1 ps more).

At 200 MHz the split is an edge split. The first pre-stage is driven by the sharp launch edge,
while every later inverter is driven by a starved edge. A starved inverter delays an input edge
by an amount that depends on the input's slope and direction, and within a line stage the two
inverters cancel that. The first pre-stage's first inverter sees no slow edge, so its second
inverter's part stays. That part scales with the node's edge time, so it grows with the band's
capacitance and with the current imbalance between the nmos (VCTRL) and pmos (fixed VBP) starve
devices. The tap buffers give a smaller part of the other sign, and the launch was sized for
band 1 at 400 MHz, where the pre-stage part is 22 ps and not 100 ps. At ss and 200 MHz the same
part is 67 ps, and the closed loop adds another 19 ps.

At 400 MHz on ss and ff the deck's split is under 6 ps. With VCTRL held through 100 kohm
(`--rvc 1e5`), so that over the 20 ns run only the filter's own capacitor holds it against the
line's kicks, it is -0.3 ps at ss, the same as through 100 ohm, and 49.9 ps at tt and 200 MHz
(0.619 V, against 48.3 ps through 100 ohm at 0.620 V). The line's kick on VCTRL does not split
the phases either. (Through 1 Mohm the leakage left VCTRL 18 mV under its preset at t = 0, and
the runner refused the run.)

At 400 MHz on ss and ff the 15 ps and the -6 ps therefore come from the closed loop, that is,
from the samplers and the shares, and the tap splits add only 2.5 ps of it. At 200 MHz the loop's
excess over the deck's split is not such an offset: it is the loop's own gain on the edge split
(see The loop's gain on the split, below). The model command's sampler
bench (its `sampler` function, called at the loop's lock points on f7eb592 by a scratch script
that is not kept) puts phase A's V* 40.5 mV under phase B's at ss (-8.7 ps at its held slope of
4.66 V/ns) and 12.2 mV under at ff (-1.4 ps at 8.88 V/ns).

## The loop's gain on the split

Both phases share one VCTRL, and each update answers the error of one phase with the VCTRL that
the next phase's edge then crosses. Edge offsets of +δ/2 on phase A and -δ/2 on phase B therefore
settle at errors of ±δ/(1+r) to first order in B, where r = 1 - B(A+1) is the loop's root, so
the loop's split is 2δ/(1+r). That is 1.22δ at r = 0.64, 1.67δ at r = 0.2 and 4δ at r = -0.5.
The model's own simulation gives these values (`tests/test_pdmodel.py`, the test of alternating
offsets).

At 200 MHz the gain accounts for the loop's excess over the deck's split in the table above. At
ss the loop's split is 1.60 times the deck's (51.0 against 31.8 ps), which is 2/(1+r) with
r = 0.25, and at tt 1.22 times (58.7 against 48.3 ps), which is 2/(1+r) with r = 0.65. The runs
of f7eb592 did not print the root at those lock points, so these roots are inferred from the
ratios. The loop bench now prints it: at tt and 200 MHz on commit e818454 (schematic) the root
at the lock point is 0.193 and split_ps is 38.4 ps, so the loop passes 1.68 times an edge split
of about 22.9 ps. At the window's slow edge the root at 200 MHz is -0.39 to -0.62 (root_lo,
README), where the same δ would reach the taps 3.3 to 5.3 times. The split at 200 MHz is
therefore reduced in two places: δ where it arises, at the first pre-stage's step from the
sharp launch edge to the first starved edge, and the root, which must stay in (0, 1) at both
window edges at 200 MHz (the amplifier current that follows the band code).

## Attempts

Each attempt was run with the split deck at tt, band 15 and 200 MHz, and at tt, band 1 and
400 MHz, at the VCTRL given.

| attempt | 200 MHz, VCTRL (V) | d_n0 | d_tap0 | line | split | 400 MHz, VCTRL (V) | d_n0 | d_tap0 | split |
|---|---|---|---|---|---|---|---|---|---|
| as on f7eb592 | 0.619 | -41.5 | -28.8 | -9.4 | +48.3 | 0.650 | -2.7 | 0.0 | -5.4 |
| 1. tap_buf first nmos 0.3 to 0.6 um | 0.619 | -38.7 | +34.2 | -25.4 | -91.8 | 0.650 | +0.2 | +48.3 | -108.4 |
| 2. VBP from a replica of the pull-down | 0.700 | +58.3 | +22.1 | +0.8 | -43.7 | 0.665 | +27.3 | +2.6 | -2.4 |
| 3. as 2, tap_buf first nmos 0.3 to 0.15 um | 0.700 | +58.1 | +7.7 | -2.1 | -18.6 | 0.665 | +27.0 | -13.8 | +29.2 |
| 4. as 2, tap_buf first pmos 0.6 to 1.2 um | 0.700 | +54.2 | -46.5 | +20.2 | +111.7 | | | | |
| 5. first pre-stage one starved inverter with its own band bank, after a plain 4/2 um inverter | 0.619 | +117.9 | +130.8 | -9.4 | -270.9 | 0.650 | +42.4 | +45.0 | -96.1 |
| 6. as 5 with the replica of 2 | 0.695 | -27.9 | -64.1 | +6.0 | +134.4 | 0.650 | +6.2 | -19.7 | +44.2 |
| 7. as 6, tap_buf first nmos 0.6 um | | | | | | 0.650 | +5.3 | +31.5 | -44.3 |

1. A lower threshold in the tap buffer's first inverter makes the buffers give more of the sign
   that the first pre-stage lacks, but the shift is nearly the same at both periods (+63 and +48
   ps on d_tap0), while the pre-stage part grows four times from 400 to 200 MHz.
2. The replica (cells/bias.sch) feeds the diode that makes VBP from an nmos on VCTRL, a tenth of
   the stage's starve nmos, with tenth-size copies of the two switches, so the pull-up current
   follows the pull-down current at every VCTRL. The line's own rise-fall difference falls to
   under 1 ps at 200 MHz. The first pre-stage's part changes sign (+50 ps on d_n0 against the
   launch) and does not shrink, because it comes from the inverter's switching point and not from
   the current imbalance alone.
3. and 4. Moving the tap buffer's threshold shifts d_tap0 by about the same amount at both periods,
   so it cannot follow the pre-stage part, and the wider pmos also loads every node unevenly.
5. With three starved inverters between the launch and node 0 the slope terms cancel, but the
   first starved inverter then has its own rise and fall, one from each starve device, and with a
   fixed VBP these differ by 30 to 110 ps.
6. and 7. With the replica, that inverter still differs by 33 ps at band 15.

## The replica in the loop

The loop bench was run with the replica of attempt 2 (`signoff sim signoff/moltap.toml loop
--corner ss --at fref_mhz=400 --out /tmp/split/rep_ss400`, schematic). Band 0 is 3.373 ns at VSTAR
for the 2.5 ns period, so the band rule ends in OOR_SHORT and the loop runs in band 0 with VCTRL
near 0.81 V, 0.12 V above VREFH, still falling 1.5 mV a cycle at the end of the run.

| figure | f7eb592 | replica |
|---|---|---|
| split_ps | 14.845 | 9.753 |
| dj_pp_ps (ripple_jitter) | 14.905 | 18.052 |
| tap8_err_ps | 17.278 | 13.755 |
| A | 11.480 | 10.888 |
| root_lo | -0.051 | -0.709 |
| static_err_ps | 4.145 | 17.571 |
| lock_pos | 1.378 | 2.857 |

At tt and 200 MHz the same replica stopped the loop bench in its sampler calibration ("the
reference chain does not give TAP0 edges that repeat every 2 Tp within 1 ps"). TAP0's edges still
moved 2 to 4 ps from one pair to the next after 30 ns, because VBP now settles through the small
replica current. A replica at a quarter of the stage (4 um diode, 1 um switch pmos, 0.5 um switch nmos,
1.25 um nmos on VCTRL) passed that calibration but stopped in the sampler sweep: TAP0 moved up to
2.61 ps with where the data edge landed, against 1 ps allowed (`--out /tmp/split/rep4_tt200`).
No loop figure at 200 MHz was reached with either replica.

## Range with the replica

Line alone, schematic: the line bench's line-alone reading (the circuit of its band table deck,
TAP0 to TAP8 from the second TAP0 edge), called by a scratch script that is not kept.

| corner | band 0 at VREFH, f7eb592 (ns) | with the replica (ns) | band 15 at VREFL, f7eb592 (ns) | with the replica (ns) |
|---|---|---|---|---|
| tt | 1.736 | 1.888 | 5.276 | 6.638 |
| ss | 2.570 | 2.947 | 8.651 | 11.256 |
| ff | 1.215 | 1.262 | 3.214 | 3.829 |

The replica about doubles K_DL near V* (band 15 at tt, TAP0 to TAP8: 12.2 ns/V between 0.66 and
0.70 V in the split deck, against 6.3 ns/V between 0.661 and 0.693 V in the loop bench's line curve
on f7eb592) and makes every band slower at VREFL, so it moves the ss
end of the range the wrong way (band_cover_low) and the ff end the right way (band_cover_high).

## What is left

The split stays open, and lock_200mhz and ripple_jitter stay unmet with the figures of the first
table. None of the attempts was kept in the circuit.

- At 200 MHz the pre-stage part must be removed where it arises, at the step from the sharp
  launch edge to the first starved edge, and not traded against the tap buffers, because the two
  grow at different rates with the band. Three starved inverters between the launch and node 0
  cancel the slope part only if the first one has equal pull-up and pull-down delays, which needs
  the pull-up current to follow VCTRL and that inverter's two nodes to carry equal loads.
- A slow correction of the launch duty from the difference of the two held levels (VA - VB) was
  considered and dropped. It balances the held levels, so the samplers' own A/B offset reaches the
  taps in full where the loop alone divides it by about A, a band hop or recalibration loses its
  trim for hundreds of cycles, and the mismatch rows name the untrimmed line.
- The root at the window's slow edge at 200 MHz must rise into (0, 1), because the loop passes
  the edge split 2/(1+r) times (The loop's gain on the split).
- At 400 MHz on ss and ff the split comes from the sampler path and the shares, not from the
  edges. The sampler bench's A/B offset at ss is the first place to look.
- At tt and 200 MHz the mean error is -24.1 ps as well, so the loop would lock with this split if
  the mean were within 20.6 ps of zero.
