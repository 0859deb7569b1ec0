# The launch fell 11 ps later than it rose

**Seen:** in the top level at band 1 with VCTRL held at 0.65 V and sharing off, LAUNCH followed
CLK_IN by 235.3 ps on its rising edge and 246.4 ps on its falling edge at tt (+11.1 ps),
+14.0 ps at ss and +6.7 ps at ff. TAP0 stayed high 6.9 ps longer than Tp at tt.

**Cause:** the slave's pmos stack was clocked by CK1 (one inverter after CLK) and its nmos stack by
CK2 (two inverters after CLK). The launch driver's 3:1 pull-up made up for part of that at tt only.

**Fix:** the slave now has its own clock pair with matched delay, CKN = CLK through two inverters
and CKP = not CLK through a transmission gate (1.2/0.6 um) and one inverter, each loaded by 2.5 um
of gate (a dummy nmos gate on CKN). The slave's data pmos are 2.4 um. The launch driver
(3 um pull-up, 1.3 um pull-down) is then sized for TAP0's duty rather than for LAUNCH itself,
for the reason below.

## What sets the split

Both phases share one VCTRL, so the difference of their errors at the taps is fixed by the edges
alone: e_A - e_B = (T_rise - T_fall) - 2 D, where T is the delay from TAP0 to TAP8 for one edge
direction and D is the time TAP0 stays high less Tp. A LAUNCH balanced to 1-2 ps left D at
-8 ps (tt) and -18 ps (ss), because the first pre-stage answers the launch's sharp falling edge
12-22 ps faster than its rising edge (LAUNCH to the node after the first pre-stage). The line's
own stages differ by only -4 to -10 ps over eight stages. The launch driver therefore makes
LAUNCH fall a few ps late, by about what the first pre-stage takes back.

## Measurements

Each figure is from the schematic, a transient of the top `moltap` at 400 MHz, band 1,
VCTRL 0.65 V through 100 ohm, the CLK_IN source 50 ohm with 60 ps edges, TAP1 and TAP8 each
loaded by four sg13g2_inv_1. Edges are averaged after 8 ns at VDD/2. The deck was a scratch deck
run by hand with the kit's corner sections (it is not kept). The last column is
(T_rise - T_fall) - 2 D, the split that the loop would show at this VCTRL.

| corner | launch driver (um) | launch skew, fall - rise (ps) | D (ps) | T_rise - T_fall (ps) | e_A - e_B (ps) |
|---|---|---|---|---|---|
| tt | first loop | +11.1 | +6.9 | not measured | |
| ss | first loop | +14.0 | +4.6 | not measured | |
| ff | first loop | +6.7 | +4.1 | not measured | |
| tt | 3 / 1.6 | +2.5 | -8.0 | not measured | |
| ss | 3 / 1.6 | +1.1 | -17.7 | not measured | |
| ff | 3 / 1.6 | -0.9 | -7.8 | not measured | |
| tt | 3 / 1.3 | +8.7 | +0.3 | -5.5 | -6.1 |
| ss | 3 / 1.3 | +10.0 | -5.8 | -9.8 | +1.7 |
| ff | 3 / 1.3 | +3.9 | -1.6 | -3.9 | -0.6 |

The closed loop at tt with the 3 / 1.6 um driver (loop bench, schematic, band 4, lock at
VCTRL 0.682 V) settled with e_A = -5.4 ps and e_B = -19.1 ps: split 13.7 ps, against
(T_rise - T_fall) - 2 D of about +12 ps from the table.

## Attempts

1. Matched clocks only, driver 2/1 um, slave pmos 2 um: launch skew +13.6 ps at tt (top level).
   The slave's pmos pair rose 8 ps later than its nmos pair fell.
2. Sweep of the slave pmos (2 to 3 um), the driver (2 to 4 um pull-up, 1 to 2.2 um pull-down) and
   the transmission gate (0.15 to 3 um each side), in a deck of ref_buf, both dividers,
   phase_gen and the pre-stage pair at tt, ss and ff. With the 1.2/0.6 um gate the skew moves
   about 5 ps from tt to ss whatever the other sizes, because the rising launch passes one more
   pmos than the falling one. Wider pmos or nmos in the gate widened that spread to 7-30 ps.
   Driver 3/1.6 um gave +2.5 / +1.1 / -0.9 ps in the top level, but D of -8 / -18 / -8 ps and a
   loop split of 13.7 ps at tt (above).
3. Driver pull-down swept from 1.6 to 0.9 um in the same deck, with TAP0 (tap buffer and four
   inverter loads) added: D moves 1.3 (tt) to 1.4 (ss) times as fast as the launch skew. The
   1.3 um pull-down gives the last three rows of the table.
