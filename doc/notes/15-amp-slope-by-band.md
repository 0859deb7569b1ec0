# Amplifier slope by band

## What was seen
With a fixed IAMP the loop's gain A doubled from 400 to 200 MHz: 25.0 / 25.6 / 23.0 at 400 MHz
and 53.7 / 48.3 / 50.5 at 200 MHz (tt / ss / ff, model in the loop bench, schematic, clean-clone
run of 3c3d449). The root at VREFL was -0.50 / -0.29 / -0.48 at 200 MHz, and the A/B edge split
reached the last tap 3 to 5 times over.

## Cause
The line's delay is a fixed load plus the bank's switched units, T = (14 + code) dT, with the
same ratio of 14 at every corner (line tables at tt and ss, fits at VREFH and VREFL). K_DL at one
VCTRL grows with T, while the slope S = IAMP / CR did not. Scaling IAMP by the code alone is not
enough: the code that makes 2.5 ns is 9 at tt, 0 at ss and 23 at ff, so a current set by the code
alone would give ss 1.5 times tt's gain at 400 MHz and ff 0.66 times (root about 0.41 and 0.79).
The unit delay dT at a corner goes as the starve current, so the reference has to follow it too.

## Fix
bias feeds the IAMP diode from a pmos mirror whose diode is switched by B2..B5 (15.5 + 4 B2 +
8 B3 + 16 B4 + 32 B5 units, output 23.5 units), and the mirror's input is a replica of the
line's starve nmos on VSTAR (1/0.5 um). The lower two bits are left out; within one step of four
codes the current moves by at most 1.2 times. Figures (schematic; `signoff sim signoff/moltap.toml model` at
each corner, with `--at fref_mhz=200` for 200 MHz, on the commit that added the divider):

| | tt | ss | ff |
|---|---|---|---|
| A at 400 MHz | 21.3 | 23.9 | 18.5 |
| root at 400 MHz | 0.679 | 0.630 | 0.732 |
| root_lo / root_hi at 400 MHz | 0.30 / 0.82 | 0.39 / 0.82 | 0.36 / 0.84 |
| A at 200 MHz | 29.3 | 30.0 | 21.5 |
| root at 200 MHz | 0.566 | 0.540 | 0.690 |
| root_lo / root_hi at 200 MHz | 0.15 / 0.78 | 0.17 / 0.77 | 0.33 / 0.84 |

A moves by 1.37 / 1.25 / 1.16 from 2.5 to 5 ns. The reference current is 43 uA at tt, so
the loop's power rose from 0.97 to 1.00 mW. The transistor loop at tt gives tap8_error 13.7 ps
at 400 MHz and 24.4 ps at 200 MHz (was 31.3), but the split at 200 MHz stays 37.8 ps: the edges
of the two phases differ by about 30 ps there (`doc/notes/35-split-at-200mhz.md`), which a root
nearer 0.6 passes only 1.28 times. V* now moves with the code (vstar_offset_mv -56 at 400 MHz,
+17 at 200 MHz at tt), because the hold path only partly follows the slope; a window taken from
a replica of the sampler follows it.

In the clean-clone run of 1d3c7ea the standby droop at ff, 105 C reads 11.44 mV (10.95 before
the divider), so `standby_droop` misses its 10 mV budget by more; the cause was not looked into.
