# TAP0 load

## Seen

The first tap spacing (TAP0 to TAP1) was short at every corner, while the other seven were all
slightly long:

| corner | spacing 1, rise / fall (%) | spacings 2..8 (%) | spacing_err_pct |
|---|---|---|---|
| tt | -4.37 / -4.01 | +0.28 to +0.82 | 4.374 |
| ss | -6.02 / -5.53 | +0.28 to +1.23 | 6.020 |
| ff | -3.12 / -2.90 | +0.27 to +0.63 | 3.125 |

These come from the line bench on commit 2abb900, schematic, nominal (`signoff sim
signoff/moltap.toml line --corner tt --samples 0`, and the same at ss and ff), whose log prints
each spacing against Tp/8. The loop bench on the same commit held both phases early, and
tap8_err_ps at ss missed the specification's 25 ps limit (see Results).

## Cause

TAP0 drove lockdet's four clock pins, the dummy flip-flop XFD0's clock pin and 6 fF of wire, where
TAP1..TAP8 drove four clock inputs (kit inverters in the benches) and no wire. TAP0's buffer was therefore slow. In the line deck at
tt (band 9, VCTRL 0.6706 V, commit 2abb900, schematic, with node probes added) a node-to-tap delay
was 180.5 ps for TAP0 and 165.6 to 166.4 ps for the other taps. The node spacings themselves were
within 0.2 % of one another, so the error came from the tap buffer alone.

The same run showed a second unequal pair. ITAP8 ran 6 fF of wire to lockdet's XF8 and ITAP0 had
none, so node 8 to SP8 took 277.1 ps and node 0 to SP0 262.6 ps. The data edge reached its sampler
14.5 ps late against the hold edge, and the loop answered by pulling TAP8 early. TAP0's own delay
made the measured error 14.9 ps more negative again. These two offsets, together about 29 ps at tt
and 39 ps at ss, had hidden the loop's true static error.

The internal taps ITAP1, ITAP2, ITAP3, ITAP5 and ITAP6 drive nothing, where ITAP4, ITAP7 and ITAP9
drive a D pin and 6 fF. Loading all five like ITAP4 moved no spacing by more than 0.02 %, so the
tap buffer's input Miller does not carry its load back to the node, and they stay unloaded.

## Fix

You now find four clock pins and 6 fF of wire on every tap:

- TAP0 carries lockdet's four clock pins and its wire, nothing more.
- XFD0 is clocked by TAP9, and three dummy inverters with XFD0 make TAP9's four pins.
- TAP1..TAP8 each run 6 fF to the pins, and every bench loads them with four sg13g2_inv_1 inputs
  on a supply of their own.
- ITAP0 runs 6 fF like ITAP8, because XFD0 sits beside lockdet's XF8.

lockdet keeps TAP0 as its clock. A buffer of its own would need a third tap buffer on every node
(and a third dummy on every inner node) to keep the node loads equal, which costs power, area and
the band table. The choice moves no device in the line.

A kit flip-flop's clock pin is an inverter of sg13g2_inv_1's sizes (0.74/1.12 um over 0.13 um), so
an inv_1 input loads a tap buffer as a clock pin does. Four flip-flop clock pins and four inv_1
inputs, each set with 6 fF on a tap buffer driven by a 150 ps ramp, gave output edges 0.07 ps
(rise) and 0.004 ps (fall) apart (tt, a hand-run deck of the tap_buf cell, not kept), and 0.2 ps at
a tap of the line deck. The benches therefore load the controller's taps with inv_1 inputs, which
have a seventeenth of a flip-flop's transistors: with flip-flops on every tap the line bench took
about twice its CPU.

In the line deck at tt (same band and VCTRL) every node-to-tap delay now lies within 176.0 to
176.6 ps, and node 0 to SP0 and node 8 to SP8 agree within 0.4 ps.

## Results

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| spacing_err_pct before | line, 2abb900 | 4.374 | 6.020 | 3.125 |
| spacing_err_pct after | line, 3dcc92b | 0.302 | 0.467 | 0.243 |
| worst spacing after | line, 3dcc92b | 1, rise | 7, rise | 1, rise |
| tap8_err_ps before | loop, 2abb900 | 14.41 | 26.60 | 7.08 |
| tap8_err_ps after | loop, abafcbe | 18.54 | 15.67 | 13.39 |
| phase errors A / B before (ps) | loop, 2abb900 | -11.2 / -14.3 | -24.5 / -26.3 | -7.0 / -7.1 |
| phase errors A / B after (ps) | loop, abafcbe | +18.4 / +13.8 | +15.4 / +13.3 | +13.3 / +11.9 |
| static_err_ps before (model) | loop, 2abb900 | -10.79 | -13.79 | -14.88 |
| static_err_ps after (model) | loop, abafcbe | -11.31 | -14.67 | -14.94 |

All runs are on the schematic, nominal, at 400 MHz, with kit flip-flops as the controller's clock
pins (the "after" commits). The line runs are `signoff sim
signoff/moltap.toml line --corner tt --samples 0` and the loop runs `signoff sim
signoff/moltap.toml loop --corner tt`, each also at ss and ff. The band figures did not move
(overlap_min_pct 18.17 / 21.28 / 12.90 after). The phase errors are those of the last two cycles
on which lock is judged.

At 200 MHz (same loop runs) the loop now locks at ss as well, with tap8_err_ps 32.09 / 40.66 /
18.58 at tt / ss / ff against 36.3 / 55.3 / 16.3 before. The split between the phases is unchanged
(55.8 ps at ss), but it now straddles zero.

The rising spacings 1, 7 and 8 remain the shortest (-0.30, -0.27 and -0.24 % at tt). The node
spacings show the same pattern, so what remains sits in the line and not in the tap buffers.

Both phases now settle late at every corner, while the model's static error is early. About 28 ps
of the loop's error is therefore not in the model. The two load offsets above used to hide it.

On main the controller's clock pins are inv_1 inputs (see Fix), which moves a tap by at most 0.2 ps.
`make loop` on commit c463196 gives tap8_err_ps 17.3 at tt and 400 MHz against 18.54 with the
flip-flops, and the figures at every corner are those of README, Results, where the project's row
`spacing_nominal` holds the nominal spacing to 1 % at tt, ss and ff.
