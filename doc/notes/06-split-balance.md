# Tap split balance

## Seen

The sampler bench at tt (model command, schematic) gave V* = 0.51 V on phase A and 0.25 V on
phase B, a split of 46 ps between the phases.

## Cause

Each sampler compares a rising OUT with a rising OUTB (in phase A, data on OUT of the TAP8 split
and the hold from OUTB of the TAP0 split, in phase B the other way round). OUT went through a
small first inverter (1.2/0.6 um) driving the 4/2 um output inverter, and OUTB through the
always-on transmission gate. OUT rose 107 ps after the tap and OUTB 85 ps.

## Fix

The first inverter is 2/1 um. OUT now rises 86.5 ps and OUTB 87.3 ps after the tap. These
figures come from a split bench at tt (the split alone between a tap_buf and two pd_amp loads,
schematic) whose deck is not kept.

| first inverter (p/n um) | OUT rise (ps) | OUTB rise (ps) |
|---|---|---|
| 1.2/0.6 | 107.1 | 84.7 |
| 2/1 | 86.5 | 87.3 |
| 3/1.5 | 76.6 | 90.7 |
