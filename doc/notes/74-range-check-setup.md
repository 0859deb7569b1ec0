# The range check read band 0 late at ss: the lock flops' setup time

**Seen:** at ss (1.14 V, 105 C, wcs) and 400 MHz, the range check's probe (band 0, PRE high with
PRESEL at VREFH, SHARE_EN low, the line running) read D8 late at every TAP0 edge, so every search
ended in OOR_SHORT and LOCK never rose, although band 0 at VREFH covers 2.5 ns (band_cover_low,
2.392 ns). The probe bench (`benches/probe_settled.sp`, whole moltap, extracted line, VCTRL settled
at VREFH) gave `late_reads` 8 with ITAP8's falling edge leading TAP0's rising edge by 87.7 ps
(`signoff sim signoff/moltap.toml probe_settled --corner ss` on commit ed89624 with the bench
added).

**Cause:** lockdet's kit flip-flops were clocked by TAP0 itself. A flip-flop only takes a falling D
that arrives a setup time before its clock. For the kit's sg13g2_dfrbp_1 with edges like ITAP8's
and TAP0's (20 to 80 % in about 100 and 90 ps at ss) that is 101 / 142 / 71 ps at tt / ss / ff
(a characterisation deck with the flop alone and linear edges, bisected on the D lead, run by hand
and not kept). At ss it exceeds the 88 ps that band 0 leaves at 2.5 ns. The logic bench had not
seen it, because its flop model had no setup time and its line tables came from the schematic
(band 0 at VREFH 2.276 ns at ss).

**Fix:** lockdet's clock is TAP0 through two kit inverters (XLDCK1, XLDCK2 in `spice/moltap.spice`),
whose delay tracks the setup time. On the same characterisation deck the residue (setup less
delay) of candidate clock paths over tt, ss, ff and the crossings of 1.14 / 1.26 V with -40 /
105 C was:

| clock path | residue, tt / ss / ff | over all nine points |
|---|---|---|
| none | +101 / +142 / +71 ps | +71 to +142 ps |
| buf_1 | -2 / +10 / -11 ps | -12 to +11 ps |
| inv_1, inv_1 | +4 / +18 / -6 ps | -6 to +18 ps |
| buf_1, buf_1 | -57 / -66 / -50 ps | -66 to -50 ps |

The inverter pair was taken over the single buffer because its first inverter is a clock pin's
exact input, so TAP0 keeps the four pin loads of every other tap (the buffer's input is three
quarters of one). On the whole moltap the probe bench then reads `late_reads` 0 at tt, ss and ff
with ITAP8 leading by 897 / 89 / 1424 ps, and 0 at ss with -40 C, at ss with 1.26 V and both
temperatures, at tt with 1.14 V and 105 C, and at ff with 1.14 V and 105 C (leads 271 ps and more).
Period sweeps at tt and ss put the decision between 3 and 13 ps of ITAP8 lag (design description,
"Lock detector"). The row `range_check_early` holds the probe at every corner.

The logic bench's line tables now come from the extracted line (`make line_tables`) and carry the
flops' offset (`flop_offset_s`, -0.9 ps at tt and -1.0 ps at ss). With the offset of a flop clocked
by TAP0 itself (+150 ps) written into a copy of the ss table, the bench fails
`cold_start_ss_400mhz` with "band rule gives oor_short" and "no lock", state 7 (run by hand on a copy
of the tree at a0d3c7d), so its model now catches this fault.
