# Tap exits under the bank plates

## Seen

On the extracted line of commit 3128423 the open-loop split deck (`benches/split_run.py --corner
tt --fref 400 --band 9 --vc 0.676`, the line from `signoff extract`) read the falling edge 15.8 ps
slower than the rising one from TAP0 to TAP8, against 2.3 ps on the schematic, and an A/B split of
-26.3 ps. The loop bench did not lock at ss (split 83.4 ps, clean-clone run of 6a76583).

## Cause

Each stage's TAP and ITAP exits rose in Metal4 from their tap buffers straight to the row's far
edge, under the Metal5 bottom plates of the OUT half-cell's bits 0, 2, 3 and 4. Each exit coupled
1.1 to 1.3 fF to those plates. A bit that is off leaves its plate floating, so the plate passes the
tap's edge through its MIM onto the node that drives the tap, a tap-buffer delay later. The M
half-cells carry no tap exits, so the two half-cells of a stage no longer matched, and rising and
falling edges no longer cancel stage by stage.

The cause was found on copies of the extracted netlist with one class of coupling capacitors taken
out at a time, read on the split deck (tt, band 9, VCTRL 0.676 V):

| netlist | rise minus fall (ps) | split (ps) | TAP0 to TAP8 rise (ps) |
|---|---|---|---|
| as extracted | -15.83 | -26.33 | 2475.2 |
| no parasitic capacitors | -2.96 | -10.06 | 1539.8 |
| no couplings between signal nets | -3.76 | -7.45 | 1942.0 |
| no couplings to the tap buffers' and dummies' nets | -3.50 | -9.67 | 2425.3 |
| no couplings between plates and taps | -5.34 | -13.51 | 2463.2 |
| no couplings between line nodes | -15.64 | -21.13 | 2304.3 |
| no couplings to VCTRL and VBP | -16.50 | -28.57 | 2396.9 |

## Fix

Each exit now leaves its buffer's drain in Metal2 at y = 17.2 um, between the rows of plates, and
rises in Metal4 beside the half-cell's right edge (TAP at 8.93 um in the M half, ITAP at 18.52 um
in the OUT half), where no plate lies above it. The splits XS0 and XS8 take ITAP0 and ITAP8 by a
short Metal4 jog at the row's edge. An exit now couples about 0.5 fF to plates in all, most of it
to bit 0's plate beside its Metal4 rim. On commit 4988310 the split deck reads:

| corner, MHz, band, VCTRL | rise minus fall (ps) | split (ps) | split before (ps) |
|---|---|---|---|
| tt, 400, 9, 0.676 V | -6.87 | -13.86 | -26.33 |
| ss, 400, 0, 0.662 V | -13.70 | -47.21 | |
| ff, 400, 25, 0.697 V | -2.08 | +12.16 | |
| tt, 200, 35, 0.665 V | -1.96 | +58.04 | |
| ff, 200, 63, 0.647 V | -1.13 | +98.78 | |

Band 0 at VREFH at ss moved from 2.4135 to 2.3836 ns, because the exits no longer load the nodes
through the plates.

## What is left

The split that stays is the edge split that note 35 describes. Read from the same runs, in ps of
high time less Tp at VDD/2:

| corner, MHz | launch | first pre-stage (node NP less launch) | tap buffer (TAP0 less node 0) |
|---|---|---|---|
| tt, 400 | +8.5 | -26.8 | +20.4 |
| ss, 400 | +9.5 | -26.0 | +30.4 |
| ff, 400 | +3.7 | -21.8 | +10.4 |
| tt, 200 | +8.6 | -64.8 | +26.0 |
| ff, 200 | +3.8 | -73.3 | +19.3 |

The first pre-stage's second inverter is the first one driven by a starved edge, and the tap
buffer's first inverter is driven by one too. Both parts scale with the node's edge time, and
they cancel only where the tap buffer's switching threshold lies as far from VDD/2 as the starved
inverter's. They do not at ss and at 200 MHz. The loop bench on commit 4988310 locks at ss
(split 37.1 ps, `signoff sim signoff/moltap.toml loop --corner ss`) and at tt (8.6 ps), but
splits 68.9 ps at tt and 47.3 ps at ss at 200 MHz. A tap buffer whose first inverter is biased
like the line's, so that its threshold tracks the starved inverter's, is the next attempt once
every part of the specification is built.
