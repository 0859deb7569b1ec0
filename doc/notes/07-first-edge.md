# First edge after a standstill

## Seen

In the line bench the first launched edge after reset took 2849 ps (rising) and 2197 ps
(falling) through the line at VCTRL 0.58 V, band 0, tt, while the fourth edge of a 400 MHz train
took 2182 ps and 2199 ps (standalone line deck, schematic).

## Cause

The starve devices' inner nodes and the bank's switched plates settle to a state that depends on
how long the line has stood. The first edge meets another state than the periodic one in which
the loop works.

## Fix

The line bench and the model command's line curves take the second rising and the second
falling launch of a periodic train. The second edge is within 4 ps of the fourth, and the first
is not used. The band table's figures changed with it (band 0 at VSTAR, tt: 2.43 ns on first
edges, 1.84 ns on second edges). If you write a bench of your own for the line, do not measure
the first edge.
