# div2 reset held by a ratio fight (fixed)

**Seen:** with RST_N low and the clock running, the inner node QN of the first divider rose to
about 545 mV in every CLK-high phase and fell back in every low phase (div2 bench, schematic,
tt, 27 C, 400 MHz, a scratch run of `benches/div2.sp` with 100 ns stops in place of 10 us).
Q itself moved only 3 mV, because the two output inverters filter the bump, so the fault did
not show on the ports.

**Cause:** in reset the first node Y was held high by a 0.5 um pmos (PR) and QN low by a 0.5 um
nmos (NR). Q = 0 makes X high, so in each CLK-high phase the evaluate stack N2/N3 (1 um each)
pulled Y down against PR, and the partly fallen Y let P4 (1.5 um) pull QN up against NR. Both
ends of the divider were set by device ratios while the clock ran.

**Fix:** a foot nmos NE (2 um) on RST_N in series with the evaluate stack. In reset NE is off,
so no clocked device can discharge Y, Y stays high and P4 stays off. PR and NR now only set the
state and fight nothing but the weak keepers. NE slows Q's rising edge by about 18 ps at tt.

## Attempts at the reset swing

The row div2_reset_quiet holds the largest swing of Q, QN and CLK_LOGIC of both dividers while
RST_N is low to 60 mV. Every figure below is from the schematic at 400 MHz.

| attempt | change | reset_swing_mv | run |
|---|---|---|---|
| 1 | none (PR 0.5 um, NR 0.5 um, no foot) | 545 at tt | scratch run of the bench deck, 100 ns stops |
| 2 | foot NE 2 um (the ff runs also had the keepers of note 51, which are off in reset) | 45.7 tt, 41.5 ss, 58.8 ff, 61.6 ff at 105 C | `signoff sim signoff/moltap.toml div2 --corner tt` (likewise `--corner ss`, and `--corner ff -j 2` for ff and ff at 105 C) |
| 3 | NR widened from 0.5 to 1 um | 28.6 tt, 24.2 ss, 36.2 ff, 38.7 ff at 105 C | `signoff sim signoff/moltap.toml div2 -j 2` |

What is left after attempt 2 is the clock's capacitive kick through N4's gate-drain
capacitance (about +19 mV at the rising CLK edge and -26 mV at the falling edge at tt), which NR
settles within about 50 ps. A wider NR settles it faster, and its drain adds little to QN.
