# The launch fell 11 ps later than it rose

**Seen:** in the top level at band 1 with VCTRL held at 0.65 V and sharing off, LAUNCH followed
CLK_IN by 235.3 ps on its rising edge and 246.4 ps on its falling edge at tt (+11.1 ps),
+14.0 ps at ss and +6.7 ps at ff. TAP0 stayed high 6.9 ps longer than Tp at tt. Both phases'
errors carry this skew with opposite signs, twice over.

**Cause:** the slave's pmos stack was clocked by CK1 (one inverter after CLK) and its nmos stack by
CK2 (two inverters after CLK). The launch driver's 3:1 pull-up made up for part of that at tt only.

**Fix:** the slave now has its own clock pair with matched delay, CKN = CLK through two inverters
and CKP = not CLK through a transmission gate (1.2/0.6 um) and one inverter, each loaded by 2.5 um
of gate (a dummy nmos gate on CKN). The slave's data pmos are 2.4 um and the launch driver is
3/1.6 um, so each of the two timed gates rises as fast as it falls.

## Measurements

Each figure is from the schematic, a transient of the top `moltap` at 400 MHz, band 1,
VCTRL 0.65 V through 100 ohm, the CLK_IN source 50 ohm with 60 ps edges, TAP1 and TAP8 each
loaded by four sg13g2_inv_1. Edges are averaged after 8 ns at VDD/2. The deck was a scratch deck
run by hand with the kit's corner sections (it is not kept).

| corner | launch rise (ps) | launch fall (ps) | skew, fall - rise (ps) | TAP0 high - Tp (ps) |
|---|---|---|---|---|
| tt, before | 235.3 | 246.4 | +11.1 | +6.9 |
| ss, before | 326.6 | 340.6 | +14.0 | +4.6 |
| ff, before | 176.9 | 183.5 | +6.7 | +4.1 |
| tt | 246.1 | 248.5 | +2.5 | -8.0 |
| ss | 341.8 | 342.8 | +1.1 | -17.7 |
| ff | 184.8 | 183.9 | -0.9 | -7.8 |

The pre-stages and the node-0 tap buffer now make TAP0 fall earlier than the launch would
suggest (about -10 ps at tt and -19 ps at ss). That part lies in the line's own rise and fall
delays, which depend on the launch edge's slope, and is not trimmed here.

## Attempts

1. Matched clocks only, driver 2/1 um, slave pmos 2 um: +13.6 ps at tt (top level). The slave's
   pmos pair rose 8 ps later than its nmos pair fell.
2. Sweep of the slave pmos (2 to 3 um), the driver (2 to 4 um pull-up, 1 to 2.2 um pull-down) and
   the transmission gate (0.15 to 3 um each side), in a deck of ref_buf, both dividers,
   phase_gen and the pre-stage pair at tt, ss and ff. With the 1.2/0.6 um gate the skew moves
   about 5 ps from tt to ss whatever the other sizes, because the rising launch passes one more
   pmos than the falling one. Wider pmos or nmos in the gate widened that spread to 7-30 ps.
3. Chosen sizes (above), centred between the corners: +2.5 / +1.1 / -0.9 ps in the top level.
