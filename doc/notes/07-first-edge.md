# A line that stood still delays its first edge differently

**Seen:** in the line bench the first launched edge after reset took 2849 ps (rising) and 2197 ps
(falling) through the line at VCTRL 0.58 V, band 0, tt, while the fourth edge of a 400 MHz train
took 2182 and 2199 ps (schematic, standalone line deck).

**Cause:** the starve devices' inner nodes and the bank's switched plates settle to a state that
depends on how long the line has stood; the first edge meets a different state from the periodic
one the loop works in.

**Fix:** the line bench and the model command's line curves take the second rising and the second
falling launch of a periodic train (the second edge is within 4 ps of the fourth; the first is not
used). The band table's figures changed accordingly (band 0 at VSTAR: 2.43 ns on first edges,
1.84 ns on second edges, tt).
