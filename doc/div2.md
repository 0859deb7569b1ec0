# Divide-by-two (div2)

div2 is a true single-phase clock (TSPC) divide-by-two on the rising CLK edge, with Q fed back
as its data. It is used twice at the top level: the first divider turns CLK into the launch
phases Q and QB for phase_gen, and the second divides Q into CLK_LOGIC (CLK/4) for the logic.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock (ref_buf output, or Q of the first divider) |
| RST_N | in | reset, asserted low: Q = 0, QB = 1 |
| Q | out | divided clock, toggles on every rising CLK edge |
| QB | out | complement of Q |
| VDD, VSS | supply | 1.2 V |

## Operation

Stage 1 makes X = not Q while CLK is low. Stage 2 precharges Y while CLK is low and evaluates
Y = not X when CLK rises. Stage 3 drives QN = not Y while CLK is high, and two inverters give QB
and Q = QN. Each node that can float is held by a weak long-channel keeper, so the state
survives a stopped clock at 105 C:

| node | floats while | held low by | held high by |
|---|---|---|---|
| QN | CLK low | NK1 (from QB) | PK1 (from QB) |
| Y | CLK high | NK2 (QN high), through N3 and NE | PK2 (QN low) |
| X | CLK high, after an edge that left Q = 0 | NK3 (Y high), through N3 and NE | not needed, X high ends when Q rises |

NK2 and NK3 return to the foot node B of the evaluate stack, so they act only while CLK is high
and never fight the precharge.

## Reset

RST_N low opens the foot NE of the evaluate stack, PR pulls Y high and NR pulls QN low. Because
the stack is open, no clocked device drives against PR or NR while the clock runs, and Q, QB and
the inner node QN stay quiet. What remains on QN is the clock's capacitive kick through N4,
which NR (1 um) settles within about 50 ps.

Note that when RST_N rises while CLK is high, the armed stack evaluates at once and the first Q
pulse is shorter than a period (1.83 ns at Tp = 2.5 ns for a release a quarter period into the
high phase, tt). phase_gen re-times Q, so the launch is not affected, but the logic sees its first
CLK_LOGIC edge close to the release and must leave reset through its own synchroniser.

## Testbench

`benches/div2.sp` places ref_buf and both dividers as at the top. CLK_IN is driven through
50 ohm with 60 ps edges at the corner's reference frequency. Q and QB are loaded by phase_gen,
CLK_LOGIC by the clock pins of four kit flip-flops and 10 fF of wire, and CLK, Q and QB carry the
top level's wire loads. The deck runs one transient:

1. RST_N low from the start with the clock running, then released, asserted again in the middle
   of a clock phase and released.
2. A 10 us stop with CLK_IN held low, a restart, then a 10 us stop with CLK_IN held high and a
   second restart.

`benches/div2_post.py` turns the waveforms into two figures:

| figure | definition | row, limit |
|---|---|---|
| `reset_swing_mv` | largest peak-to-peak swing of Q, QN and CLK_LOGIC of both dividers while RST_N is low (from t = 0, and from two periods after the second assertion) | div2_reset_quiet, at most 60 mV at every corner |
| `runt_edges` | after each stop, pulses on Q, QB or CLK_LOGIC shorter than 80 % of their nominal half period (Tp for Q and QB, 2Tp for CLK_LOGIC), excursions past a quarter of the supply that turn back, and every edge missing or extra (Q and QB toggle once on each CLK rise, CLK_LOGIC once on each Q rise) | div2_clock_stop, 0 at 105 C at every process |

The script fails the run when the outputs are not in reset at t = 0, when the run ends before its
stop time, or when the log reports `timestep too small`, `aborted` or `IC on non-existent node`.
The limit of 60 mV is 5 % of the supply, far below any gate's threshold and above the clock's
capacitive kick on a held node, whereas a ratio fight leaves hundreds of millivolts.

To run the bench at one corner, use:

```
signoff sim signoff/moltap.toml div2 --corner tt
```

The time step is at most 2 ns, so each stop costs about 5000 points. A run takes about a minute.

## Results

Schematic, 400 MHz, from `signoff sim signoff/moltap.toml div2 -j 2` (each corner, then each
process again at 105 C):

| corner | reset_swing_mv | runt_edges | reset_swing_mv at 105 C | runt_edges at 105 C |
|---|---|---|---|---|
| tt (1.20 V) | 28.6 | 0 | 31.4 | 0 |
| ss (1.14 V) | 24.2 | 0 | 24.2 | 0 |
| ff (1.26 V) | 36.2 | 0 | 38.7 | 0 |

The same bench was run once outside the rows, at the crossings of the ranges, with
`signoff sim signoff/moltap.toml div2 --corner C --at NAME=VALUE ...`:

| condition | reset_swing_mv | runt_edges |
|---|---|---|
| ss, -40 C | 22.7 | 0 |
| ff, 1.14 V, 105 C | 34.2 | 0 |
| ff, 105 C, 200 MHz | 38.6 | 0 |
| ss, -40 C, 200 MHz | 22.8 | 0 |
