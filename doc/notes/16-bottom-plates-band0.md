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
| 4. starve nmos 5.4 x 0.465 um, RB 20 | 2.177 | 2.387 | top band 5.251 ns, overlap of bands 0 and 1 12.9 % |
| 5. starve nmos 5.5 x 0.457 um, RB 38 | 2.196 | 2.399 | top band 5.403 ns, overlap of bands 0 and 1 11.2 % |

The fixed capacitors and VBP alone (attempts 1 and 2) could not give band 0 back its speed: the
rising edges, which VBP sets, are the smaller part of band 0's delay at ss, and below 20 squares
VBP's current adds little and costs the top band at ff. More fall current at the same gate area
(attempts 3 and 4) leaves VCTRL's gate load and tunnelling as they were and does not add to C_T.
Each part of the range is then spent where the drawing will give it back: extraction slows every
band, which moves band 0 at ss toward its limit and the top band at ff away from its own.

Attempt 4 gave every line row its margin, but in the closed loop (loop bench, schematic) the
two phases came apart: at 200 MHz the split was 50.1 / 66.6 / 74.6 ps at tt / ss / ff, and ff at
200 MHz lost lock. VBP's stronger pmos widened the imbalance between the rising and falling
starved edges, which the first pre-stage turns into an edge split (note 35): the split deck at tt,
200 MHz, band 36 read 41.1 ps at RB 20 and 21.4 ps at RB 38. Attempt 5 went back toward RB 38 with a
little more W/L. The trim that is kept is attempt 5 with RB 30, the dummies' output stage below
and the amplifiers' replica at a fifth of the starve device's W/L (1.15/0.457 um), which holds the
root at ff below 0.75 (0.773 with the replica at 1/0.5 um). With it band 0 at ss is early at
VSTAR, so the band rule no longer has to take band 0 at ss and centres on band 1. The results are
in README, Results, and the margin is in the design description ("Band 0 at ss").

## Inner node

Without dl_stage's half-size third dummy, M carried the two dummy inverters, whose outputs drove
nothing, and OUT the two tap buffers, whose first stages drive their output stages. On the line
alone at tt (band 11 at its lock point) a rising launch then reached TAP8 4.4 ps later than a
falling one, and the line bench read a nominal `phase_skew_ps` of 12.8 ps at tt and 16.5 ps at ss
(schematic, nominal, with attempt 3). Each dummy now carries an output stage like tap_buf's, with
its output open, so M and OUT carry the same devices. With tap_buf's own 2.4/1.2 um the rise and fall
delays of the line alone agreed within 0.7 ps at tt, 3.4 ps at ss and 3.0 ps at ff (attempt 4).

In the closed loop the split also holds the launch, the pre-stages, the tap splits and the
samplers, so each knob was run alone in the loop bench at 400 MHz from attempt 5 with the replica at
1.1/0.457 um (`signoff sim signoff/moltap.toml loop --corner ss --at fref_mhz=400`, and ff, on copies
of the tree; schematic):

| change from attempt 5 | split_ps ss | dj_pp_ps ss | split_ps ff | dj_pp_ps ff | root ff |
|---|---|---|---|---|---|
| none | 9.78 | 10.26 | 5.04 | 5.99 | 0.750 |
| RB 30 squares | 8.57 | 8.98 | 0.57 | 1.53 | 0.747 |
| dummies' output stage 1.8/0.9 um | 11.71 | 12.20 | 4.88 | 5.83 | 0.745 |
| dummies' output stage 3.2/1.6 um | 8.03 | 8.51 | 5.21 | 6.16 | 0.741 |
| starve nmos 5.4 x 0.465 um | 9.15 | 9.70 | 0.50 | 1.37 | 0.701 |

No knob alone brings `ripple_jitter` at ss under its 8 ps. RB 30 and the 3.2/1.6 um output stage
are kept together, and the dummies are sized for the balance, not as copies.
