# Bottom plates and band 0 at ss

## Seen

The floorplan's estimates had no capacitance on the band bank's bottom plates. With the plates
estimated from the kit's Magic extraction rules (design description, "Bottom plates"), about
4.3 fF a node in band 0, the model bench at ss (schematic, nominal) read band 0 at 2.608 ns at
VREFH and 2.882 ns at VSTAR, 15 % slower than before. The band rule then ended out of range
(OOR_SHORT), the model ran in band 0 with the lock 1.44 half-windows above VSTAR, and
`loop_root` (0.805) and `standby_relock` (34.8 ps) failed at ss.

## Cause

An off bit's bottom plate is a floating island of Metal5 in series with the bit. Its edge
capacitance to the substrate (27.5 aF/um) is the larger part, and every plate's edge counts,
so the six plates of a node add about as much as its 4.5 fF of wire. Band 0 at ss is the
slowest case of the line, and the fixed capacitors that had given band 0 back the floorplan's
wire (note 47) left no room for this load.

## Fix

Each step was read on the line alone at ss (the line bench's single read, `benches/band.sp`,
band 0, schematic), on a copy of the tree with the change, and at ff where it moves the top
band or the overlap:

| attempt | band 0 at VREFH, ss (ns) | band 0 at VSTAR, ss (ns) | at ff |
|---|---|---|---|
| before the plates (clean-clone run of 1d3c7ea; line and model benches) | 2.261 | about 2.50 | top band 5.900 ns, overlap 12.8 % |
| plates, fixed capacitors 3.1 fF | 2.608 | 2.882 | |
| 1. fixed capacitors removed | 2.354 | 2.602 | |
| 2. and VBP's branch current 1.9 times (RB 38 to 20 squares) | 2.302 | 2.554 | top band 5.584 ns |
| 2a. RB 12 squares; RB 7 squares | 2.277; 2.261 | 2.529; 2.515 | top band 5.496; 5.441 ns |
| 3. and the starve nmos 5.6 x 0.45 um (same gate area), RB 20 | 2.138 | 2.337 | top band 5.118 ns, overlap of bands 0 and 1 11.9 % |
| 3a. the same with RB 38 | 2.192 | 2.387 | overlap of bands 0 and 1 10.9 % |
| 4. starve nmos 5.4 x 0.465 um, RB 20 (kept) | 2.177 | 2.387 | top band 5.251 ns, overlap of bands 0 and 1 12.9 % |

The fixed capacitors and VBP alone (attempts 1 and 2) could not give band 0 back its speed: the
rising edges, which VBP sets, are the smaller part of band 0's delay at ss, and below 20 squares
VBP's current adds little and costs the top band at ff. More fall current at the same gate area
(attempts 3 and 4) leaves VCTRL's gate load and tunnelling as they were and does not add to C_T.
Each part of the range is then spent where the drawing will give it back: extraction slows every
band, which moves band 0 at ss toward its limit and the top band at ff away from its own.

With attempt 4 band 0 at ss is early at VSTAR, so the band rule no longer has to take band 0 at
ss: it centres on band 1 (lock 0.03 half-windows above VSTAR). The results with the kept trim are
in the design description ("Band 0 at ss").

## Inner node

Without dl_stage's half-size third dummy, M carried the two dummy inverters, whose outputs drove
nothing, and OUT the two tap buffers, whose first stages drive their output stages. On the line
alone at tt (band 11 at its lock point) a rising launch then reached TAP8 4.4 ps later than a
falling one, and the line bench read a nominal `phase_skew_ps` of 12.8 ps at tt and 16.5 ps at ss
(schematic, nominal, with attempt 3). Each dummy now carries a copy of tap_buf's output stage with
its output open, so M and OUT carry the same devices: the rise and fall delays of the line alone
then agree within 0.7 ps at tt, 3.4 ps at ss and 3.0 ps at ff.
