# Bring-up record

**What was run.** Thirteen closed-loop runs of `benches/behav/swap.sh` (deck
`benches/behav/loop_behav.sp`), one at a time, each 100 ns simulated: first with every leaf block
as its behavioural view (`spice/behav/`), then with the leaf blocks turned into transistor blocks
one at a time in the order dl_stage, tap_buf, tap_split, pd_amp, cs_filter, bias, div2, ref_buf,
phase_gen, vwin, lockdet, until none was left a view. The source folder (`swap.sh -s`) held
`blocks.sp`, the concatenation of the xschem netlists `build/cells/*.spice`, together with
`spice/dl_line.spice`, `spice/moltap.spice`, `spice/wires_dl_line.spice`, `spice/wires_moltap.spice`
and a header with the kit's `mos_tt`, `res_typ` and `cap_typ` sections, `.temp 27`,
`.param vdd=1.2` and the kit's standard cells. The blocks and levels are those of commit e7eca35
(one pre-stage, CCTRL 50 x 50 um, window ladder 90 / 10.5 / 10.5 / 90 squares); they were copied
once, before the first run. Every figure here is from the schematic, tt, 27 C, VDD 1.2 V,
400 MHz, band 1, VCTRL preset 0.575 V, and comes from those swap.sh runs unless a block bench in
`benches/behav/` is named. The edge averages (TAP0 duty, line delay T, CLK_IN to LAUNCH) were
read from each run's waveforms over its last 40 ns with a scratch script that is not kept.
The behavioural views and the bring-up decks no longer match the blocks' ports (the gated
amplifier, the phase outputs of phase_gen and the six-bit bank came later), so they were
removed; you can read them at commit e7eca35.
"Settled" is swap.sh's rule: over the last 16 cycles, per phase, |e[n] - e[n-2]| < 2 ps and
|e| < 50 ps, no slip.

## Before the first run: ports, stale figures, preset

- **Ports.** Every view's `.subckt` line equals its transistor block's, name and order (pd_amp
  `IN TRK EN_N IAMP OUT VDD VSS`, cs_filter `VA VB SHR_A SHR_B PRE PREV VCTRL VDD VSS`,
  phase_gen `CLK Q QB STBY SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B VDD VSS`, dl_stage
  `IN OUT VCTRL VBP B0 B1 B2 B3 VDD VSS`, the rest as netlisted). No port was changed. The same
  check holds for the blocks as they stand after the runs (below).
- **Figures.** The views had been fitted to earlier blocks. Refit against the transistor blocks
  with block benches (not loop runs): dl_stage (starve 5u/0.5u and 16u/0.5u, no fixed
  capacitor: `chain_stage.sp`, currents and gate loads from `block_points.sp`; band 1 within
  3 % from 0.5 to 0.8 V); bias (window 0.538 / 0.602 / 0.666 V, source resistances from
  `block_points.sp`); pd_amp (OUT at 0.9 V 126 ps after IN, then 5.3 V/ns on CRA) and
  phase_gen (replica load 14 fF, hold 176 ps after SP0B) in `sampler.sp`, where the views
  as found gave V* 0.543 V (pd_amp view) and 0.639 V (phase_gen view) against 0.625 V with both
  transistor blocks (held slope 6.0 mV/ps); the refit views give 0.596 V and 0.619 V.
- **Preset.** At this commit the model bench took the line delay from the first edges after the
  operating point. With bank bits off the first rising edge is much slower than later ones
  (`line_edges.sp`, band 1, 0.6 V: first 2868 ps rising, 2286 ps falling; third 2275 / 2287 ps;
  band 0 2677 against 2058 ps; band 15 shows no difference), so its band-1 point near 0.62 V was
  about 40 mV high. In steady state band 1 gives 312.5 ps a stage at 0.574 V (`chain_stage.sp`),
  so `loop_behav.sp` presets 0.575 V in band 1. The model bench now measures the second launches
  (not run here).
- **Deck.** `hdr_tt.sp` now carries the standard cells, so `loop_behav.sp` and `open_loop.sp` no
  longer include them a second time; `swap.sh` fails if the header lacks them and, when cs_filter
  is a transistor block, adds `.ic v(xdut.xcs.xcc.1)={vc0}` for the inner node of CCTRL.

## Run 1 and 2, all views

Run 1 settled in its dynamics by cycle 13 (steps below 0.02 ps) but at -22.4 ps (A) and
-60.9 ps (B): not settled, |e| above 50 ps on phase B. **Cause:** the split (38.6 ps) is TAP0's
duty (LAUNCH to TAP0 505.7 / 489.0 ps rising / falling) on a view line that was symmetric
(2460.9 / 2455.8 ps), where the transistor line's falling edge is 19 ps slower (`tap_paths.sp`:
2437.5 / 2456.3 ps TAP0 to TAP8). Part of the offset came from the tap_buf view's 300 uA output,
which made each tap more sensitive to its load than the transistor buffer is (`tap_paths.sp`,
the rest transistor: TAP8 to ITAP8 +15.7 ps, TAP0 to ITAP0 -15.9 ps, against +12.0 / -12.1 ps).
**Fix:** tap_buf view output 450 uA (+10.0 / -12.7 ps); dl_stage view OUT 0.5 fF heavier than M
(`tap_paths.sp`, all views: 2459.9 / 2474.1 ps). Run 2: settled, -21.7 ps (A), -39.2 ps (B).

## Swaps

- **dl_stage (run 3):** settled, -26.6 / -36.5 ps. The first error, +214 ps, is the slow first
  edge. A ripple of about 1 ps with a period of four cycles stayed (largest step 1.80 ps, inside
  the 2 ps rule); it was gone in run 4 and was not analysed further. No fix.
- **tap_buf (run 4):** settled, -26.2 / -41.1 ps. No fix.
- **tap_split (run 5):** settled, -30.0 / -44.6 ps. No fix; the split view was not refit.
- **pd_amp (run 6):** settled, -27.0 / -41.8 ps. While the loop pulls in, the transistor
  amplifier holds -0.078 V, below VSS, after a full ramp. No fix.
- **cs_filter (run 7):** settled, -24.5 / -39.1 ps, with the `.ic` on CCTRL's inner node.
- **bias (run 8):** settled, -24.5 / -39.2 ps. No fix.
- **div2 (run 9):** settled, -25.0 / -39.1 ps. No fix.
- **ref_buf (run 10):** settled, -24.8 / -38.6 ps; CLK_IN to LAUNCH grew by 19 ps (not seen in
  e). No fix.
- **phase_gen (run 11):** settled, -48.5 / -23.4 ps, 1.3 ps inside the 50 ps bound. The split
  changed sign: the transistor block's LAUNCH falls 10.8 ps later than it rises (CLK_IN to
  LAUNCH 235.7 / 246.5 ps; the view had no skew), which squares TAP0's duty (2500.3 / 2499.7 ps)
  and leaves the line's rising/falling difference (2451.7 / 2476.3 ps) as the split. Recorded as
  a finding. **Fix for the next runs:** `tap_paths.sp` showed the lockdet view loading TAP0 more
  than the four kit flip-flops do (TAP0 to ITAP0 -17.7 ps against -12.1 ps); its TAP0 load went
  from 14.8 fF (four times the clock pin's full-swing charge, 3.75 fF) to 11.1 fF (-12.3 ps).
  Runs 2 to 11 carried that extra load: about 6 ps of their negative offset (the mean moved by
  +5.5 ps from run 11 to run 12).
- **vwin (run 12):** settled, -42.9 / -17.9 ps. No fix.
- **lockdet (run 13), all transistor:** settled, -41.8 ps (A), -17.3 ps (B), split 24.5 ps, VCTRL
  0.5716 V (2.0 mV peak to peak), settled from cycle 16.

## Runs

| run | transistor blocks | settled | e A / ps | e B / ps | max step / ps | split / ps | VCTRL / V |
|---|---|---|---|---|---|---|---|
| 1 | none (views as first refit) | no (B) | -22.4 | -60.9 | 0.02 | 38.6 | 0.5743 |
| 2 | none | yes | -21.7 | -39.2 | 0.02 | 17.6 | 0.5740 |
| 3 | + dl_stage | yes | -26.6 | -36.5 | 1.80 | 9.9 | 0.5742 |
| 4 | + tap_buf | yes | -26.2 | -41.1 | 0.07 | 14.9 | 0.5713 |
| 5 | + tap_split | yes | -30.0 | -44.6 | 0.08 | 14.6 | 0.5718 |
| 6 | + pd_amp | yes | -27.0 | -41.8 | 0.08 | 14.8 | 0.5714 |
| 7 | + cs_filter | yes | -24.5 | -39.1 | 0.09 | 14.7 | 0.5711 |
| 8 | + bias | yes | -24.5 | -39.2 | 0.09 | 14.7 | 0.5711 |
| 9 | + div2 | yes | -25.0 | -39.1 | 0.10 | 14.1 | 0.5711 |
| 10 | + ref_buf | yes | -24.8 | -38.6 | 0.10 | 13.8 | 0.5711 |
| 11 | + phase_gen | yes | -48.5 | -23.4 | 0.10 | 25.2 | 0.5716 |
| 12 | + vwin | yes | -42.9 | -17.9 | 0.10 | 25.0 | 0.5716 |
| 13 | + lockdet (all) | yes | -41.8 | -17.3 | 0.11 | 24.5 | 0.5716 |

e is the mean over the last 16 cycles per phase; max step is the largest |e[n] - e[n-2]| there;
VCTRL is the mean over the last 10 ns. HI and LO were low at the end of every run.

## Findings in the transistor design (not fixed here)

- At tt the all-transistor loop settles 8 ps inside the 50 ps bound on phase A (mean of the two
  phases -29.6 ps, split 24.5 ps). Two parts of the offset seen in the block benches: the hold
  path leads the data path by about 28 ps at the taps (`tap_paths.sp`: TAP0 carries lockdet's
  four clock pins, the dummy flip-flop and 6 fF; TAP8 four inverter inputs), and V* (0.625 V)
  lies above the lock point (0.572 V), worth about -9 ps at 6.0 mV/ps. They add to more than the
  loop shows; the benches drive the line and load the amplifiers only approximately.
- phase_gen's LAUNCH edges differ by 10.8 ps (above).
- Before the first launch, SHR_A opens while SP8 is low and the amplifier's pull-up is on: VCTRL
  is pulled from 0.575 V to about 0.63 V in the first 4 ns of every run. The share hold-off acts
  after a wake from standby only. The loop recovers in 13 to 16 cycles.
- The slow first edge after an operating point with bank bits off (above).
- pd_amp holds below VSS after a full ramp (above).

## Not run

- No loop run with the blocks as they stand now (commits fbb7b1e and 3adff6e: ladder 80 / 10.5 /
  10.5 / 100 squares, CCTRL 36.5 x 36.5 um with share-gate dummies, a third dummy on M, two
  pre-stages); the budget of 13 runs was spent. Ports still match. After the runs the bias view
  took the new window (0.597 / 0.661 / 0.725 V, `block_points.sp`) and the cs_filter view the new
  CCTRL node (2.02 pF); neither is in any run. The dl_stage view was not refit to the later stage
  (about 1 % slower, `chain_stage.sp`: 288.9 ps at 0.6 V, band 1). With that stage band 1 gives
  312.5 ps a stage near 0.578 V, below the new VREFL, and band 2 near 0.604 V.
- Only the one corner, frequency, band and preset above; no standby, PRE, phase step, kick, 200 MHz
  or mismatch run. `open_loop.sp` was moved to band 1 and VCTRL 0.56 / 0.575 / 0.59 V but was not
  run. The tap_split, div2, ref_buf and vwin views were not refit; the ref_buf view is 19 ps
  fast and the phase_gen view lacks the LAUNCH skew. lockdet's outputs were only read at the
  end (D8 low in runs 1 to 11, high in 12 and 13, with phase B about 18 ps from TAP0). No test
  was added.
