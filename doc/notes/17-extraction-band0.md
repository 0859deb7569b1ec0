# Extraction and band 0 at ss

## Seen

The first drawing of dl_line (commit fc5b45e) read band 0 at VREFH at 2.566 ns at ss on its
extraction (`signoff run signoff/dl_line.toml`, bench line), over the 2.5 ns of
`band_cover_low`, against 2.173 ns on the schematic with the floorplan's estimates. tt read
1.698 ns and ff 1.156 ns. Every line node carried 14.0 fF of wiring, and node 4, which turns
into the bottom row, only 12.6 fF.

## Cause

Each node's run along its gap lay 0.33 um from VCTRL on one side and VBP on the other, which
gave it 2.8 fF to two quiet nets over 8.95 um. Its drain rose in Metal2 beside the P1 stripes of
both starve pmos halves up to the tap band. Node 4 reaches X5 by a drop in Metal4 and has no
run between the tracks, so it was 1.4 fF lighter than the others.

## Fix

VCTRL moved over the nmos row (y = 3.0 um) and VBP over the pmos row (y = 5.6 um), 1.3 um either
side of the run, each reaching its gate bars by a short Metal2 drop. The drain leaves Metal2 at
8.2 um and goes on in Metal4 to the tap band, and P1's via moved 0.14 um away from it. A node then
carries 12.9 fF and node 4 12.9 fF. Band 0 at VREFH reads 1.615 / 2.440 / 1.101 ns at tt / ss / ff
on the extraction (commit a91bb3c), 2.4 % inside the limit at ss.

| attempt | node wiring (fF) | node 4 (fF) | band 0 at VREFH, ss (ns) |
|---|---|---|---|
| first drawing | 14.0 | 12.6 | 2.566 |
| tracks 1.3 um from the run, drain in Metal4 | 12.9 | 12.9 | 2.440 |
