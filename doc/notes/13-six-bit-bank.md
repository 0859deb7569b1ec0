# Six-bit band bank

## Seen

With the four-bit bank (16 bands) the line's band rows failed at the corners. Line bench, schematic,
nominal (`signoff sim signoff/moltap.toml line --corner C --samples 0`):

| row | figure | limit | 4-bit result |
|---|---|---|---|
| band_cover_low | line.tp_lo_ns | at most 2.5 ns | 2.573 ns at ss |
| band_cover_high | line.tp_hi_ns | at least 5.0 ns | 3.215 ns at ff |
| band_overlap | line.overlap_min_pct | at least 10 % | 7.45 % at ff |

The design targets, which leave margin on these limits, are band 0 at VREFH at most 2.375 ns,
the top band at VREFL at least 5.25 ns and an overlap of at least 12 %, each at tt, ss and ff.

## Cause

The window (VREFL to VREFH) tunes a band by a small ratio only, because the rising half of each
stage is timed by VBP and does not follow VCTRL. For band 0, T(VREFL)/T(VREFH) was 1.27 at ss in
the four-bit table (3.264 / 2.573 ns) and about 1.17 at ff (attempt 3, 24 um pmos). An overlap of
12 % at ff then needs a band step of at most 4.5 %, while covering 2.5 to 5.25 ns needs a top
band about 4.8 times band 0 at ff. Sixteen bands cannot do both. The four-bit bank also left on
band 0 the off-state junctions of 15 um of switch width a node, which held band 0 at ss above
2.5 ns.

## Fix

Each node of dl_stage now carries a fixed cap_cmim and a six-bit binary bank (B0..B5, 64 bands).
The bank switches the bottom plates to VSS as before.

| device | value | size |
|---|---|---|
| CF1, CF2 (fixed, on M and OUT) | 5.6 fF (3.1 fF, 1.39 x 1.39 um, once the floorplan added 2.5 fF of wire to each node: note 47) | 1.88 x 1.88 um |
| bit 0 | 2.17 fF | 1.15 x 1.15 um, the smallest cap_cmim (1.30 um2 minimum area) |
| bits 1..5 | 4.35, 8.66, 17.37, 34.75, 69.42 fF | 1.65, 2.35, 3.35, 4.76, 6.75 um square |
| switches S0..S5 | nmos, l = 0.13 um | w = 0.15, 0.15, 0.3, 0.6, 1.2, 2.4 um |
| starve pmos P2, P4 | VBP | 40 x 0.5 um (was 16 x 0.5 um) |

The cap sides are chosen so that area and perimeter together (1.5 fF/um2 and 0.04 fF/um) give
exact binary ratios. The switches are narrow so that band 0 keeps little junction capacitance.
The wider VBP starve pmos shortens the rising half of each stage, so VCTRL owns more of the delay
and the tuning ratio at ff rises. The fixed caps set band 0's node load so that one bit-0 step
stays near 6 % of band 0's delay at ff. M and OUT must carry equal fixed caps: a split of 6.6 fF
on M and 4.6 fF on OUT balanced the rising and falling line delays on the second launch edge,
but once the line had settled it gave 19 ps of phase skew at tt, against 2 ps with equal caps.

The starve nmos is unchanged (5 x 0.5 um), so the load on VCTRL is unchanged (+0 %). VBP now
carries 440 um2 of pmos gate in dl_line (22 devices), against 176 um2 before.

### Area and power

The bank of one stage holds 185.1 um2 of cap_cmim (7.07 um2 of it in the fixed caps) and
1.25 um2 of switch gate area (W x L), against 76.8 um2 and 3.90 um2 for the four-bit bank. For the eight stages,
the two pre-stages and the dummy ninth stage of dl_line (11 stages), that is 2036 um2 of
cap_cmim and 13.7 um2 of switch gate, against 845 um2 and 42.9 um2 before.

The line's supply current was read with `python3 tools/line_power.py --corner tt --band B
--fref-mhz 200` (schematic, the band deck's circuit with dl_line on its own supply, VCTRL at
VSTAR, mean over two launch periods after four):

| line | band | current | power |
|---|---|---|---|
| six-bit (this design) | 63 | 503.5 uA | 0.604 mW |
| six-bit (this design) | 0 | 141.1 uA | 0.169 mW |
| four-bit (a copy of commit f7eb592 with this tool) | 15 | 278.4 uA | 0.334 mW |
| four-bit (a copy of commit f7eb592 with this tool) | 0 | 147.7 uA | 0.177 mW |

At 400 MHz the top band draws 1000.6 uA (1.20 mW) at tt.

## The band table

`benches/band.sp` used to start one transient for each band and window edge, each from its own
operating point and an ngspice `reset` (which parses the deck again). With 64 bands that would
cost well over 10 core-minutes a corner. The line bench now writes the band code and the launch
as PWL sources (each bit through 1 kohm and a sg13g2_inv_4, as a bench driver) and steps through
all 64 bands in one transient for each window edge. Every band gets a segment: the code is set,
0.7 ns later three edges are launched one spacing apart (Tp, or a quarter of the delay where that
is longer), the first is left out and the delays of the next fall and rise are averaged. The
segment ends when the last edge has crossed TAP8, from a linear estimate between single reads of
band 0 and band 63. A band whose edges do not pair inside its segment is read alone, and the
bench prints how many were. A single read (for the end bands, the band rule and the VCTRL
search) is a one-band run of the same circuit: a first edge, let through the whole line, then
three edges one spacing apart, of which the last two are averaged.

You should know three effects before you change these runs:

- After the operating point, every bank plate of a high node is pulled below VSS on that node's
  first fall, so the first edge at band 0 is 1.4 ns slow at ss (2.18 ns on later edges). A
  band step that releases bits from VSS does the same on a smaller scale (0.1 ns for two bits,
  0.2 ns for three, at ss). In band 0 and in bands 16, 32 and 48 the first edge is therefore let
  through TAP8 before the measured edges start. With the edges one Tp apart, the slow first
  edge caught up with the second at ss and VREFL and the pulse died in the line.
- At ss and VREFL the top bands (about 17 ns) swallow a pulse one Tp wide in the first stages,
  so those bands are read with edges a quarter of the delay apart. They lie far above every
  period of the range.
- VBP sags by about 6 mV under a steady launch train and recovers in a band's pause (tt), so
  the stepped top band reads a little slower than a launch train would give. The bench accepts
  1 % between the stepped values of bands 0 and 63 and single reads.

The bench checks its start (VCTRL and the band code at t = 0), that every bit has reached its
level when its band launches, and the end of each run. Crossings are taken at VDD/2 with a
maximum step of Tp/50, and both edge directions are averaged, as before.

## Settling after the operating point

In band 0 every bank plate floats on its off switch. After the operating point the plates of the
high nodes are pumped below VSS, through drain junctions of 0.15 to 2.4 um, over several edges,
and until then the line is neither at its periodic delay nor balanced. The table below follows
one whole-moltap run of 40 ns (schematic) at band 0 and 0.6315 V at ss and at band 9 and
0.6706 V at tt, the final points of the attempt-5 line benches, measured from the n-th launch
edge with the line bench's own figures. The runs were working decks built from the bench's last whole run and are not kept.

| from launch edge | ss delay | ss skew | ss spacing | tt delay | tt skew | tt spacing |
|---|---|---|---|---|---|---|
| 2 | 2352.6 ps | 4881 ps (edge lost) | 60.3 % | 2492.2 ps | 23.48 ps | 4.653 % |
| 3 | 2502.0 ps | 118.7 ps | 16.9 % | 2499.5 ps | 7.95 ps | 4.431 % |
| 4 | 2462.1 ps | 29.7 ps | 7.57 % | 2499.0 ps | 6.43 ps | 4.431 % |
| 6 | 2465.1 ps | 18.5 ps | 7.43 % | 2499.9 ps | 3.85 ps | 4.377 % |
| 13 | 2466.2 ps | 12.1 ps | 7.33 % | 2500.9 ps | 1.71 ps | 4.315 % |

The line bench therefore measures its whole runs from the sixth launch edge, which makes each
whole run 3 Tp longer. At ss the skew still falls by about 0.6 ps an edge at the end of the run.
With the four-bit bank the second edge was within 4 ps of the fourth (see "First edge after a
standstill").

## Results

Line bench, schematic, nominal, `signoff sim signoff/moltap.toml line --corner C --samples 0`,
on the commit that adds this note:

| figure | tt | ss | ff | limit | target |
|---|---|---|---|---|---|
| tp_lo_ns | 1.506 | 2.276 | 1.026 | at most 2.5 | 2.375 |
| tp_hi_ns | 10.00 | 16.86 | 5.885 | at least 5.0 | 5.25 |
| overlap_min_pct | 18.04 | 21.18 | 12.84 | at least 10 | 12 |
| spacing_err_pct | 4.383 | 6.020 | 3.125 | at most 4 | |
| phase_skew_ps | 3.874 | 19.60 | 1.452 | at most 10 | |
| band, VCTRL of the final run | 9, 0.6706 V | 0, 0.6248 V | 23, 0.7023 V | | |

The band rows meet their limits and targets at every corner. The spacing row misses at tt, as it
did with the four-bit bank (4.328 % on commit f7eb592). At ss, where the four-bit line had no
band for 2.5 ns and so no whole run, spacing and skew miss (band 0, where every bank plate floats
and the line settles slowest; see the settling table).

| corner | band table (wall) | line bench (wall) | line bench (CPU, user + sys) |
|---|---|---|---|
| tt | 8 min 31 s | 12 min 5 s | 725.1 s |
| ss | 9 min 11 s | 12 min 18 s | 738.9 s |
| ff | 7 min 18 s | 11 min 4 s | 664.0 s |

The three benches ran side by side on a shared machine of 8 cores (load about 6), one ngspice
thread each. The band table misses its aim of 5 core-minutes a corner at ss. Each step of the
transient costs about 10 ms and the step is held at Tp/50 for nearly the whole run, so the cost
follows the simulated time, which the delays of the 64 bands and two Tp a band set.

## Attempts

Attempt 1 is the six-bit bank of the corner redesign trial (see "A trial of the corner redesign"),
which went with other changes and was not kept. Attempt 2 was built on this design before the
present one and its branch is lost. Only its figures survive. It had a fixed 2 x 2 um cap_cmim
on each node, bit 0 as a small series pair, bits 1 to 5 binary, switches of 0.15 to 2.4 um and
the stage devices unchanged.

| attempt | tp_lo_ns at ss | tp_hi_ns at ff | overlap at ff | tt (lo / hi / overlap) |
|---|---|---|---|---|
| 2 | 2.492 | 5.211 | 11.48 % | 1.672 / 8.155 / 16.36 % |
| 2, VBP starve pmos 24 um (cut-down trial) | 2.378 | not read | 12.9 % | not read |

Attempt 3 was a sweep on a hand-written copy of the stage with 64 bands, read only at a few bands
with the old one-run-a-band deck (second edges, schematic). Its decks were working files and are
not kept, so you cannot rerun it from this commit. Bit 0 was 2.16 to 2.17 fF unless stated, with
switches of 0.15 to 2.4 um.

| variant | ff band 0 at VREFH | ff worst overlap read | ff band 63 | ss band 0 at VREFH |
|---|---|---|---|---|
| pmos 24 um, no fixed cap | 0.912 ns | 9.76 % (0 to 1) | 5.79 ns at VREFL | 1.90 ns |
| pmos 24 um, fixed 6.3 fF, bit 0 1.08 fF (series pair) | 1.103 ns | 14.84 % | 3.60 ns at VREFL | not read |
| pmos 32 um, no fixed cap | 0.884 ns | 11.01 % (1 to 2) | not read | not read |
| pmos 40 um, no fixed cap | 0.855 ns | 11.64 % (0 to 1) | not read | 1.83 ns |
| pmos 40 um, fixed 5.2 fF | 1.017 ns | 12.47 % (0 to 1) | 5.85 ns at VREFL | 2.25 ns |
| pmos 40 um, fixed 6.0 fF | 1.038 ns | 12.66 % (0 to 1) | 4.89 ns at VREFH | not read |
| pmos 40 um, fixed 7.6 fF | 1.086 ns | 13.77 % (0 to 1) | 5.94 ns at VREFL | 2.45 ns |
| pmos 40 um, fixed 4.0 fF, switches doubling to 4.8 um | 1.104 ns | 13.95 % (2 to 3) | not read | 2.51 ns |

Attempt 4 was this bank with 5.6 fF fixed on both nodes, read with the first form of the stepped
table (no first edge let through, single reads from a train one Tp apart). Line bench, schematic,
nominal:

| figure | tt | ff |
|---|---|---|
| tp_lo_ns | 1.503 | 1.026 |
| tp_hi_ns | 10.00 | 5.886 |
| overlap_min_pct | 17.23 | 13.16 |
| spacing_err_pct | 4.381 | 3.136 |
| phase_skew_ps | 23.55 | 5.203 |

At ss the table gave band 0 at VREFH 2.241 ns, but band 0 at VREFL read 7.94 ns, one launch
period (5 ns) late, because a pulse had died after the operating point; that run's tp_hi_ns and
overlap are not valid. The line bench of the four-bit design (commit f7eb592) gave
phase_skew_ps 6.118 and spacing_err_pct 4.328 at tt. The skew at tt came from the falling line
delay, 25 ps longer than the rising one, and led to the split of the fixed caps.

Attempt 5 split the fixed caps, 6.6 fF on M and 4.6 fF on OUT, which set the skew on the
second launch edge to 0.9 ps at tt and 1.3 ps at ff. Measured once the line had settled (40 ns
run, from the 13th launch edge) it gave 19.7 ps at tt and 46.7 ps at ss, so it was taken back.

Attempt 6 is this design (5.6 fF fixed on both nodes), with the figures under Results.
