# The tap split's true output rose 23 ps after its complement

**Seen:** the sampler bench at tt (model command, schematic) gave V* = 0.51 V on phase A and
0.25 V on phase B: a 46 ps split between the phases.

**Cause:** each sampler compares a rising OUT with a rising OUTB (phase A: data on OUT of the
TAP8 split, hold from OUTB of the TAP0 split; phase B the other way). OUT went through a small
first inverter (1.2/0.6 um) driving the 4/2 um output inverter, OUTB through the always-on
transmission gate: OUT rose 107 ps after the tap, OUTB 85 ps (split bench below).

**Fix:** first inverter 2/1 um: OUT rises 86.5 ps, OUTB 87.3 ps after the tap (tt, the split
alone between a tap_buf and two pd_amp loads; deck kept in this note's history only).

| first inverter (p/n um) | OUT rise (ps) | OUTB rise (ps) |
|---|---|---|
| 1.2/0.6 | 107.1 | 84.7 |
| 2/1 | 86.5 | 87.3 |
| 3/1.5 | 76.6 | 90.7 |
