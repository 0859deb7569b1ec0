# moltap design

moltap locks an eight-stage current-starved delay line to one period Tp of the reference clock,
so that its taps give edges at Tp/8. The clock is divided by two and the line is launched on
alternate phases: phase A launches a rising edge, phase B a falling edge on the next reference
edge. When an edge reaches the end of the line (node 8), a NOR amplifier starts to discharge its
own load capacitor, and the amplifier is stopped by a hold edge that the next launch takes from
node 0. The held voltage therefore measures the error between node 8 and the next reference
edge. After the hold, the capacitor (CRA for phase A, CRB for phase B) shares its charge with
the control capacitor CCTRL, which moves VCTRL by B = CR/(CR + C_T) of the difference. A line
that is too slow leaves a higher held voltage, VCTRL rises and the line becomes faster.

The blocks are transistor schematics, and dl_line is drawn and simulated as extracted ("Drawn
line"). Every figure in this document names its run and says whether it comes from the
schematic or the extracted line.

## Blocks

The leaf blocks are xschem schematics in `cells/`, and the reason for each size is written beside
the device. The levels above (`dl_line` and the top `moltap`) are hand-written SPICE in `spice/`,
with their estimated wire loads in separate files.

| block | ports (in order) | function |
|---|---|---|
| ref_buf | CLK_IN CLK VDD VSS | two inverters, fan-out of four |
| div2 | CLK RST_N Q QB VDD VSS | TSPC divide-by-two with weak keepers for both levels of its dynamic nodes and a reset foot on the evaluate stack; a second one makes CLK_LOGIC (CLK/4) (`doc/div2.md`) |
| phase_gen | CLK Q QB STBY LINE_EN SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD VSS | launch re-timed on CLK rising with both slave stacks on matched clocks, hold edges from the replica amplifiers, share pulses, the amplifiers' phase gates, standby and line enable |
| dl_stage | IN OUT VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS | two current-starved inverters with a 6-bit cap_cmim band bank on each node |
| tap_buf | IN OUT VDD VSS | one buffer per tap, small input inverter |
| tap_split | IN OUT OUTB VDD VSS | true and complement outputs of one tap that switch together |
| pd_amp | IN TRK PH EN_N IAMP OUT VDD VSS | NOR amplifier with a starved pull-down, its load capacitor, a hold switch and a pull-up gated by its phase (`doc/sampler.md`) |
| cs_filter | VA VB SHR_A SHR_B PRE PREV VCTRL VDD VSS | CRA, CRB, CCTRL, share gates with dummies, preset switch |
| bias | EN PRESEL0 PRESEL1 B2 B3 B4 B5 VBP IAMP VREFH VREFL VSTAR PREV VDD VSS | rppd-referenced VBP, IAMP from a replica of the starve current divided by the band code, window ladder, preset select |
| vwin | VCTRL VREFH VREFL HI LO VDD VSS | window comparators with 10 mV of hysteresis behind an rppd and cap_cmim filter on VCTRL |
| lockdet | CK TAP4 TAP7 TAP8 TAP9 RST_N D4 D7 D8 D9 VDD VSS | kit flip-flops clocked by CK, which is TAP0 through two kit inverters at the top (XLDCK1, XLDCK2) |

`dl_line` has the ports IN, TAP0..TAP9, ITAP0, ITAP4, ITAP7, ITAP8, ITAP9, SP0, SP0B, SP8, SP8B,
VCTRL, VBP, B0..B5, VDD and VSS. The top `moltap` has CLK_IN, RST_N, EN, STBY, LINE_EN, SHARE_EN, PRE,
PRESEL0, PRESEL1, B0..B5, TAP1..TAP8, D4, D7, D8, D9, HI, LO, CLK_LOGIC, VCTRL, VDD and VSS.

## Delay line

Each dl_stage is two starved inverters in series, so every tap spacing holds one falling delay
set by the nmos starve device on VCTRL and one rising delay set by the pmos starve device on the
fixed VBP, on either phase. The starve devices are nmos 5.5 x 0.457 um and pmos 40 x 0.5 um. They are
sized for current, not for area, because a large starve device shares its channel charge with
the output and takes the delay away from VCTRL (see the note "Starve-device charge sharing").
The nmos keeps the 2.5 um² of gate that 5 x 0.5 um had, so its load and its tunnelling on VCTRL
are unchanged, and gives 20 % more current (see "Band 0 at ss" below). The band bank switches the
bottom plate of each cap_cmim to VSS (see "Band switch on the bottom plate"). Each node carries six
binary bits from 2.17 fF (the smallest cap_cmim) to 69.4 fF, switched by nmos devices of 0.15 to
2.4 um (see "Six-bit band bank"). The bottom plate of an off bit floats, and its own capacitance to
what lies beneath it loads the node in series with the bit (see "Bottom plates"). The inner node of
each stage carries two dummy buffers for the two tap buffers on the outer node, each an input stage
equal to tap_buf's and an output stage with its output open, sized so that the two phases balance in
the closed loop (note "Bottom plates and band 0 at ss"). M and OUT carry the same wire and plates.

dl_line places two pre-stages before node 0, eight stages, and a dummy ninth stage. Every node
has two tap buffers, TAPn and ITAPn. Every TAPn drives four kit flip-flop clock pins and the same
length of wire (see "Floorplan"), so each tap buffer has the same delay and the taps keep the node
spacing:

| tap | clock pins | wire |
|---|---|---|
| TAP0 | lockdet's first clock inverter XLDCK1 and three inv_1 dummies | to lockdet |
| TAP1..TAP8 | the controller's four flip-flops | to the pins |
| TAP9 | the dummy flip-flop XFD0 and three more dummies | to the dummies |

ITAPn stays inside. ITAP0 and ITAP8 drive the two splits, ITAP4, ITAP7, ITAP8 and ITAP9 drive
lockdet's D pins, and ITAP0 drives XFD0's D pin, so that the hold path's buffer carries the same
load as the data path's. ITAP0 and ITAP8 run wires of equal length. The other internal taps drive
nothing, which moves no spacing by more than 0.02 % (see "TAP0 load").

## Floorplan

The line is folded into two rows of stage cells that abut along one edge, the row edge. The top
row holds XPA, X0 and X1 to X4 from left to right, and the bottom row holds X5 to X8 and the dummy
X9 from right to left, so node 4 turns down from X4 into X5 at the right end. Node 0 and node 8
meet in the same column on either side of the row edge. Their split-tap buffers sit 4.6 um apart
along the row and 6 um across it, and both split taps leave towards the open left end, where the
two splits and the four amplifiers sit side by side. The drawing of dl_line follows this plan.

### Stage cell

A stage is two half-cells of 9.6 x 22.4 um, one for each starved inverter and the node it drives.
A half-cell carries its node's six bank cap_cmim (90.6 um² of MIM) with 0.6 um of Metal5 around
each MIM and 0.21 um between bottom plates. The MIM lies between Metal5 and TopMetal1, so the
inverter, its two starve devices, its six bank switches and the node's two tap buffers fit beneath
it. Each off bit's bottom plate floats, so the plan sets what lies under each plate. Distances
across the half-cell (y) are from the row edge:

| plate | side (um) | place (y, um) | what lies beneath |
|---|---|---|---|
| bit 5 | 7.95 | 3.5 to 11.45 | the starve pmos, the switching devices and the tap buffers (diffusion, poly and Metal1, about half each) |
| bit 4 | 5.96 | 11.66 to 17.62 | the starve nmos and the six bank switches (as bit 5) |
| bits 1 and 0 | 2.85, 2.35 | beside bit 4, stacked | field |
| bits 3 and 2 | 4.55, 3.55 | 17.83 to 22.38, side by side | the Metal3 bus lane (35 % of bit 3, 45 % of bit 2) and field |

The first 2.6 um from the row edge carry no Metal5, so the three Metal4 feed-through tracks and
the node trunk stay out from under the floating plates, where Metal4 would cost 67 aF/um² against
field's 7.1. The stage cell has no room to take the bus lane out as well: the six plates fill
19.8 of the half-cell's 22.4 um. The lane therefore lies under bits 3 and 2, which shows them
0.30 fF more than field would, and couples each node to VCTRL through its floating plates by
about 30 aF, a 15 uV kick on VCTRL's 2.45 pF for a node's full swing. The tap outputs leave along
the half-cell's downstream edge, which no plate covers. On an inner node the
two dummy inverters stand where an outer node has its tap buffers, so both halves of a stage
are alike. The bottom row is the top row turned by 180 degrees, which keeps every inverter, node
trunk and tap buffer next to the row edge.

Every node, inner or outer, runs 15 um of Metal2. Its trunk crosses its half-cell from the
inverter's drain, a 3 um riser reaches the next inverter's gates, and two stubs reach the tap
buffers (or the dummies). M is drawn and estimated exactly like OUT, and no device stands in for
its wire. At the turn the riser crosses the row edge from X4 into X5, and every
other node draws the same riser as a jog, so no hop is longer than another. A TopMetal1 strap
joins the top plates of the node's six MIMs across five gaps of 1.41 um, and about 10 um of it
lies over Metal5 outside the MIM. NP and N9 are drawn like the rest.

The buses (VCTRL, VBP and B0..B5) run in Metal3 along the outer half of both rows, join at the
right end and drop to their gates in Metal2. They enter the bottom row at X9's left edge through
the lowest 3.5 um of the slot below XPA. Every stage cell also carries three Metal4 feed-through
tracks 1.5 um from the row edge, over a Metal3 VSS shield. Over X0 they carry TAP0, ITAP0 and
ITAP4 to the slot, and over X9 they carry ITAP8, ITAP7 and TAP9. Elsewhere they stay empty,
except that ITAP4 crosses X1 to X4.

### Block positions

You estimate a block's footprint from its devices by this rule, whose spacings come from the
SG13G2 Layout Rules (sections Activ, GatPoly, Cont, NWell and MIM):

- A transistor is drawn in fingers of at most 5 um. A finger takes its length plus 0.38 um along
  the row (a 0.16 um contact 0.11 um from the gate on each side) and its width plus 0.80 um
  across it (poly end caps and the gate contact). Each transistor adds 0.68 um of end diffusion,
  and a pmos 0.31 um of NWell on every side.
- Wiring, ties and wells take 2.5 times the drawn transistor area.
- A cap_cmim takes its side plus 1.41 um each way.
- An rppd resistor takes (w + 0.8 um) by (l + 1.0 um), and a kit standard cell its library size.

Positions are lower-left corners in um. The row edge lies at y = 72.4, and stage k of a row
(k = 0 at the left) starts at x = 70 + 19.2k.

| block | position (x, y) | size (um) | by the rule |
|---|---|---|---|
| top row: XPA, X0, X1..X4 | 70, 72.4 | 6 stages of 19.2 x 22.4 | 406 um² of devices a stage, under two MIM groups of 22 x 9.3 |
| bottom row: X9, X8..X5 | 89.2, 50 | 5 stages of 19.2 x 22.4 | the same |
| tap buffers | in each node's half-cell, ITAPn 2.3 um and TAPn 6.8 um from its downstream edge, 3 um from the row edge | 4.5 x 6 | 27 um² |
| splits XS0, XS8 | 61, 61.2 and 61, 50 | 9 x 11.2 | 78 um² |
| amplifiers AMPRA, AMPRB (replicas) | 41, 61.2 and 51, 61.2 | 10 x 11.2 | 102 um² |
| amplifiers AMPB, AMPA | 41, 50 and 51, 50 | 10 x 11.2 | 102 um² |
| XFD0 | 75.3, 68.6 | 13.9 x 3.8 | kit cell |
| lockdet (XF8, XF4, XF7, XF9 from the top) | 75.3, 53.5 | 13.9 x 15.1 | kit cells |
| XL91..XL93 and XAEN | 70.9, 68.6 and 70.9, 57.5 | 4.3 x 3.8 and 1.4 x 3.8 | kit cells |
| XLDCK1, XLDCK2 and XL01..XL03 | 70.9, 64.8 | 7.2 x 3.8 | kit cells, beside lockdet's top flip-flop |
| phase_gen | 30, 72.4 | 40 x 22.4 | 735 um² |
| cs_filter | 30, 5.6 | 48.4 x 44.4 | CCTRL 48.4 x 37.9, with CRA and CRB along the top |
| bias | 0, 5.6 | 30 x 34.4 | 867 um² before the preset's widening; the 4 um ladder and the 40 um select gates add about 850 um², not yet placed in this floorplan |
| vwin | 17.3, 40 | 12.7 x 12.7 | 161 um² |
| div2 XDIVL, XDIV | 30, 95 and 43, 95 | 12 x 12 | 143 um² |
| ref_buf | 56, 96 | 7.2 x 7.2 | 52 um² |

The flip-flops of lockdet and XFD0 fill the slot below XPA (x from 70 to 89.2), where TAP0, ITAP0
and ITAP8 reach them from the feed-through tracks, and the drawn line leaves that slot free.
phase_gen's hold path (the replica capacitors, the high-threshold inverters and the TRK drivers)
lies along its lower edge above the amplifiers, and LAUNCH leaves its right edge beside XPA's
input. CRA and CRB lie along cs_filter's top edge, below AMPA and AMPB.

### Wire estimates

Each estimate is the run length times the kit's capacitance per length: Metal2 0.169, Metal3
0.183 and Metal4 0.166 fF/um, from the layer RC table of the kit's LibreLane configuration
(fitted from OpenROAD, in pF/um). That fit stands for a routed line among neighbours. The kit's
Magic extraction rules give 0.073 fF/um for a lone minimum-width Metal2 line over the substrate
(18.18 aF/um² and 34.80 aF/um an edge), so the fit is the safer figure for the line's slow end.
The TopMetal1 strap counts 42.7 aF/um² and 65.9 aF/um an edge over Metal5, from the same Magic
rules (the SG13G2 Process Specification, section 2.17, gives 42.5 aF/um²).

`tools/wire_files.py` writes moltap's wire file (`spice/wires_moltap.spice`) and the sampler deck's
wire include (`benches/sampler_wires.inc`, the same wires outside dl_line on both of its copies of
the line) from the tables below, and `tests/test_wire_loads.py` checks them against it. The parts
inside dl_line (the first rows below, and the inside column of the second table) were the
schematic's estimates before the line was drawn; the extraction holds them now, and no file
carries them.

| net | route | length, layer | estimate (fF) |
|---|---|---|---|
| NP, N0..N9 and each stage's M | trunk, riser and stubs, TopMetal1 strap | 15 um Metal2, 10 um TopMetal1 | 2.5 + 2.0 = 4.5 |
| VCTRL, VBP, B0..B5 in the line | both rows, the join, drops to the gates | 245 um Metal3, 44 um Metal2 | 52 |
| RA, RB | replica amplifier to phase_gen | 5 um Metal2 | 0.8 |
| VA, VB | data amplifier to CRA or CRB | 6 um Metal2 | 1.0 |
| TRK_A, TRK_B | phase_gen down the amplifiers' middle to AMPA or AMPB | 20 um Metal3 | 3.7 |
| PH_A, PH_B | phase_gen to a replica and the opposite data amplifier | 33 um Metal3 | 6.0 |
| SHR_A, SHR_B | phase_gen down the amplifiers' middle to cs_filter | 31 um Metal3 | 5.7 |
| CLK | ref_buf to XDIV and along phase_gen's top edge | 37 um Metal3 | 6.8 |
| Q, QB | XDIV to phase_gen, Q on to XDIVL | 28 um Metal3 | 5.1 |
| IAMP | bias to the four amplifiers | 67 um Metal3 | 12.3 |
| VBP to the line | bias to X9's left edge | 82 um Metal4 | 13.6 |
| VCTRL to the line | CCTRL to X9's left edge and to vwin | 43 um Metal3 | 7.9 |
| B0..B5 to the line | pins below the slot to X9's left edge | 12 um Metal3 | 2.2 |
| AEN_N | XAEN to the four amplifiers | 36 um Metal3 | 6.6 |
| PREV | bias to cs_filter | 8 um Metal3 | 1.5 |
| VREFH, VREFL | bias to vwin | 7 um Metal3 | 1.3 |

A net that crosses dl_line's edge is split there: the part inside the line goes in dl_line's wire
file, which the drawn line's extraction will replace, and the rest in moltap's, which stays. The
two parts add up to the net's run:

| net | route | inside dl_line | outside | run | estimate (fF) |
|---|---|---|---|---|---|
| TAP1..TAP8 | buffer through the row's outer edge, then to four clock pins | 21.4 um | 14.6 um | 36 um Metal4 | 3.55 + 2.42 |
| TAP0 | feed-through over X0 and on along XPA's track, then down the slot to lockdet's clock pins | 21.4 um | 14.6 um | 36 um Metal4 | 3.55 + 2.42 |
| TAP9 | feed-through over X9 with a 14.6 um stub over X8, then to XFD0 and XL91..XL93 | 21.4 um | 14.6 um | 36 um Metal4 | 3.55 + 2.42 |
| ITAP8 | feed-through over X9 and the split's input; through the slot to XF8's D pin | 22.5 um | 32.5 um | 55 um Metal4 | 3.74 + 5.40 |
| ITAP0 | feed-through over X0, 3.1 um on along XPA's track, the split's input; through the slot to XFD0's D pin | 22.5 um | 32.5 um | 55 um Metal4 | 3.74 + 5.40 |
| ITAP4 | feed-through over X4 to X0 to the slot, then lockdet's D pin | 95.2 um | 14.8 um | 110 um Metal4 | 15.80 + 2.46 |
| ITAP7 | feed-through over X8 and X9, then lockdet's D pin | 40.7 um | 16.3 um | 57 um Metal4 | 6.76 + 2.71 |
| ITAP9 | feed-through over X9, then lockdet's D pin | 2.3 um | 20.7 um | 23 um Metal4 | 0.38 + 3.44 |
| SP0, SP0B, SP8, SP8B | split's output to the block's edge, then to the amplifier (the near output with a 10 um dummy run) | 1 um | 11 um | 12 um Metal2 | 0.17 + 1.86 |
| LAUNCH (dl_line's IN) | phase_gen's output, then the riser to XPA's gates | 3 um | 3 um | 6 um Metal2 | 0.51 + 0.51 |

Every tap runs as far inside the line as TAP1..TAP8, and ITAP0 as far as ITAP8, so that the drawn
line's extraction keeps their loads equal. Where two paths must match outside the line, the
shorter one carries a dummy run up to the longer: each split's near output (SP0 and SP8) 10 um and
QB up to Q's length. The ports D4, D7, D8, D9, HI, LO and CLK_LOGIC leave moltap at once and carry
no estimate here.

The controller must reach each tap's four clock pins within 14.6 um of wire from its pin. The pins
of TAP1..TAP4 lie on the top edge (y = 94.8) at x = 120.8, 140.0, 159.2 and 178.4, and those of
TAP8..TAP5 on the bottom edge (y = 50) at x = 115.2, 134.4, 153.6 and 172.8.

dl_stage has no port on its inner node M or on its bank's bottom plates (K10..K15 on M, K20..K25 on
OUT). The schematic's wire file reached them by their hierarchical names (`X1.M`, `X1.K15`); in the
extracted line they are flat nets of dl_line (`x1_m`, `x1_k15`), which the noise deck's probe and
`tools/node_load_sweep.py` name.

### Bottom plates

An off bit's bottom plate is a floating island of Metal5, 0.6 um wider than its MIM on every side.
Its capacitance to what lies beneath, from the kit's Magic extraction rules (nominal), is the area
times 7.14 aF/um² over field, 7.77 over diffusion, 10.0 over Metal1 or 23.1 over Metal3, plus the
edge times 27.5, 28.2 or 29.9 aF/um over field, diffusion or Metal1. It lies in series with the
bit's MIM and in parallel with the off switch's drain junction, which the device model carries.
An on bit's switch shorts it.

| bit | MIM (fF) | plate side (um) | area (um²) | edge (um) | beneath | estimate (fF) |
|---|---|---|---|---|---|---|
| 0 | 2.17 | 2.35 | 5.5 | 9.4 | field | 0.30 |
| 1 | 4.35 | 2.85 | 8.1 | 11.4 | field | 0.37 |
| 2 | 8.66 | 3.55 | 12.6 | 14.2 | 45 % Metal3 | 0.57 |
| 3 | 17.37 | 4.55 | 20.7 | 18.2 | 35 % Metal3 | 0.76 |
| 4 | 34.75 | 5.96 | 35.5 | 23.8 | Metal1 and diffusion | 1.01 |
| 5 | 69.42 | 7.95 | 63.2 | 31.8 | Metal1 and diffusion | 1.49 |

In band 0 every plate floats, and the six add about 4.3 fF to the node through their bits. The
edge term is the larger part, and it counts every edge in full: where two plates of one node face
each other 0.21 um apart, Magic finds less fringe to the substrate and more coupling between the
two plates, which both follow the node, so the estimate is the higher figure. Coupling between
neighbouring nodes' plates, and the devices' own contacts and Metal1, are not in it (see "Band 0
at ss").

### Band 0 at ss

At ss and 2.5 ns the rule takes band 1, locked on VSTAR, with band 0 early at VSTAR beside it
(the trim in the note "Bottom plates and band 0 at ss"). The drawn line will be slower than the
schematic by what the estimates leave out. The plates of neighbouring nodes face each other 0.58 to
1.65 um apart along each half-cell's edge, about 0.85 fF a boundary by the Magic sidewall rule
(53.1 aF/um over the spacing plus 0.021 um), so about 1.7 fF a node with both neighbours, and the
devices' own contacts and Metal1 add about 0.5 fF. At ss a femtofarad on every node slows the line
by 3.1 % (band 1 at VSTAR in the sweep below), so you can expect about 7 % from extraction.

Band 0's margin was measured by adding capacitance to every line node, inner and outer, on copies
of the tree (`python3 tools/node_load_sweep.py --corner ss --added 0 0.75 1.5 2.5`, commit
a3885ae, schematic, model bench at 105 C and loop bench at 400 MHz):

| added on every node (fF) | band | its delay at VSTAR (ns) | lock_pos | relock_err_ps (at most 20) | tap8_err_ps (at most 25) |
|---|---|---|---|---|---|
| 0 | 1 | 2.5154 | 0.000 | 17.68 | 18.03 |
| 0.75 | 1 | 2.5744 | 0.204 | 20.21 | 20.57 |
| 1.5 | 0 | 2.4880 | -0.087 | 16.62 | 16.61 |
| 2.5 | 0 | 2.5621 | 0.158 | 19.62 | 19.90 |

The lock moves through each band step as the line slows: within a band it rises from VSTAR toward
VQH, and when the band reads late at VQH the rule takes the band below and the lock falls back
below VSTAR. `standby_relock` reaches its 20 ps when the lock lies about 0.2 half-windows above
VSTAR, 0.65 fF (2 %) from today's point, and passes again from the next band down. Band 0 is the
last band down: past about 2.7 fF (8.5 %) it locks ever higher and the row fails for good. The
margin is therefore 2 % to the first miss and 8.5 % to the last, against the 14 % that twice the
expected extraction asks for, and it stays open (`band0_margin` in `signoff/pending`). The trims
that do not load VCTRL are spent (the note records each attempt): what remains is the static
error that a lock above VSTAR brings, because V* lies 54 mV below VSTAR at 400 MHz. A window on a
replica of the sampler (`vstar_replica`) or a centring rule that keeps the lock nearest V* would
make every point of the band step pass; the drawn line is then read against this sweep.

### Figures with these estimates

The first runs with these estimates (commit 49d92be, schematic, nominal; `signoff sim
signoff/moltap.toml loop --corner tt` and `line --corner tt --samples 0`, and the same at ss and
ff) kept every row of the loop and line benches within its limit, but band 0 at ss reached only
2.464 ns at VREFH, and the loop locked band 0 at 0.82 half-windows from VSTAR with tap8_error
23.9 ps. The line nodes carried 4.5 fF of wire each against 2 fF before, so dl_stage's fixed
capacitors now give back the added 2.5 fF (`doc/notes/47-floorplan-band0.md`). The figures below
come from the clean-clone run of commit 3c3d449, on the schematic with these
estimates; the last column is the clean-clone run of commit f42b2a7, with the earlier estimates.

| figure (limit) | bench | tt | ss | ff | f42b2a7, tt / ss / ff |
|---|---|---|---|---|---|
| tap8_error (at most 25 ps) | loop | 16.2 | 15.8 | 14.1 | 17.3 / 15.5 / 13.9 |
| tap8_error_200mhz (stretch, at most 25 ps) | loop, 200 MHz | 31.3 | 38.0 | 15.0 | 32.1 / 42.1 / 19.1 |
| ripple_jitter (at most 8 ps p-p) | loop | 2.99 | 5.47 | 0.96 | 3.61 / 1.72 / 0.12 |
| split_ps | loop | 2.39 | 4.91 | 0.35 | 3.49 / 1.38 / 0.06 |
| band | loop | 9 | 0 | 23 | 9 / 0 / 23 |
| lock_pos (half-windows from VSTAR) | model | 0.19 | -0.05 | 0.21 | 0.29 / 0.08 / 0.30 |
| root (loop_root, 0.55 to 0.75) | model | 0.627 | 0.606 | 0.670 | 0.641 / 0.630 / 0.660 |
| tp_lo_ns (band_cover_low, at most 2.5 ns) | line | 1.505 | 2.261 | 1.032 | 1.503 / 2.280 / 1.023 |
| tp_hi_ns (band_cover_high, at least 5.0 ns) | line | 10.004 | 16.830 | 5.900 | 10.002 / 16.854 / 5.890 |
| overlap_min_pct (at least 10 %) | line | 18.0 | 21.2 | 12.8 | 18.1 / 21.3 / 12.9 |
| spacing_err_pct (at most 1 %) | line | 0.212 | 0.404 | 0.144 | 0.252 / 0.382 / 0.155 |
| phase_skew_ps, nominal | line | 0.32 | 9.07 | 0.13 | 0.37 at tt, 9.6 at ss |

## Drawn line

`layout/dl_line.tcl` draws dl_line in Magic with the kit's device generators. `make
layout-build` writes it into `build/layout`, and `make layout` also runs `signoff run
signoff/dl_line.toml` and draws `doc/dl_line_layout.png`. The line is DRC clean in the kit's
KLayout deck and matches its schematic (544 devices, 30 ports).

![dl_line](dl_line_layout.png)

The top row holds XPA and X0 to X4 from the left, one stage every 19.2 um. The bottom row holds
X9 to X5 from the left, turned by 180 degrees about the shared row edge (y = 23 um), with X9 below
X0. Node 4's drain in X4 lies straight above X5's landing, so the turn is an 8.6 um drop in Metal4
across the row edge, where every other node runs 8.95 um of Metal3 along its gap. Node 0 and node 8
lie in neighbouring half-cells. XS0 sits above node 0's tap buffers and XS8 below node 8's, each
fed by its ITAP exit. The slot below XPA holds only N9's run, which X9, the dummy stage, drives.

A half-cell is 9.6 x 23.0 um. From the row edge it holds:

| y (um) | band | contents |
|---|---|---|
| 0 to 0.4 | VSS rail | substrate ties, shared with the turned row |
| 0.75 to 3.5 | nmos row | the starve nmos in two halves of 2.75/0.457 um either side of the inverter's nmos (two fingers of 1.0/0.13 um), N1 joined beneath |
| 3.5 to 5.1 | gap | the gate bars and the node's run (Metal3 at 4.3), with VCTRL (Metal3 at 3.0) and VBP (Metal3 at 5.6) 1.3 um away |
| 5.1 to 11.8 | pmos row | the starve pmos in two halves of three fingers of 6.67/0.5 um either side of the inverter's pmos (two fingers of 2.0/0.13 um), P1 joined at 7.5 |
| 12.1 to 18.1 | tap band | the node's two tap buffers, or on M the two dummies, turned over so that their rails are the row's |
| 18.45 to 19.65 | switch row | the six bank switches, gate contacts up |
| 20.2 to 22.7 | band-code tracks | B0 to B5 in Metal3 at 0.5 um pitch |

The six plates cover the half-cell. Bit 5 (7.95 um of Metal5) starts 2.0 um from the row edge, bit 4 lies
above it with bits 1 and 0 stacked beside it, and bits 3 and 2 lie side by side at the top. A
1.4 um band between them holds the node's TopVia1 island, from which its TopMetal1 strap joins
the six top plates. Each bottom plate reaches its switch in Metal4 through a via on its rim. The
upper VSS rail joins the row edge's in Metal4 at every half-cell's edge. Every node, inner or
outer, is wired alike. Its drain rises in Metal2 and then Metal4 to the tap band, lands on both
tap buffers' inputs, and runs along the gap to the next half-cell's gates.

The drawing departs from the floorplan in these points:

- The inverters lie at the row edge and the tap buffers above the pmos row, so that node 4 turns
  in a straight drop.
- The taps leave through the block's far edge (the top of the top row, the bottom of the bottom
  row). Each exit leaves its buffer in Metal2 at 17.2 um, between the rows of plates, and rises in
  Metal4 beside a half-cell's right edge, 8.93 um (TAPn) and 18.52 um (ITAPn) into its stage, where
  no bank plate lies above it (`doc/notes/21-tap-exits-over-plates.md`). The splits sit at node 0
  and node 8 rather than in the slot. The estimates outside dl_line in moltap's wire file
  still follow the floorplan's routes beyond the block's edge.
- The half-cell is 23.0 um tall instead of 22.4, and dl_line is 120.8 x 59.6 um.
- Bit 0's MIM (1.15 um) is drawn without the generator, whose top-plate contact leaves no room
  for a TopVia1 on a MIM under 1.54 um (`doc/notes/18-small-mim-contact.md`).
- The dummies are a cell of their own (dl_dummy), tap_buf's input stage with the 3.2/1.6 um
  output stage of the phase balance.

### Extracted line

Magic's extraction (`signoff extract signoff/dl_line.toml dl_line`, capacitance only, the
clean-clone run of be2a16d) gives each net the wiring below, read by `python3 tools/node_caps.py
build/extracted/dl_line.spice`. Quiet nets are the supplies and the buses. The estimate is the
floorplan's part inside dl_line, which the schematic carried before the drawing.

| net | estimate (fF) | extracted (fF) | to quiet nets | to line nodes | to bank plates | other |
|---|---|---|---|---|---|---|
| NP | 4.50 | 12.84 | 4.00 | 2.23 | 4.44 | 2.16 |
| N0 | 4.50 | 12.93 | 4.03 | 2.38 | 4.34 | 2.17 |
| N1 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N2 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N3 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N4 | 4.50 | 13.76 | 4.45 | 2.35 | 4.77 | 2.19 |
| N5 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N6 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N7 | 4.50 | 12.86 | 3.86 | 2.38 | 4.45 | 2.16 |
| N8 | 4.50 | 12.93 | 4.03 | 2.38 | 4.34 | 2.17 |
| N9 | 4.50 | 11.19 | 3.71 | 1.26 | 4.25 | 1.97 |
| XPA_M | 4.50 | 12.40 | 4.57 | 1.12 | 4.35 | 2.37 |
| X0_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X1_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X2_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X3_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X4_M | 4.50 | 12.85 | 3.88 | 2.39 | 4.46 | 2.13 |
| X5_M | 4.50 | 13.08 | 4.33 | 2.35 | 4.34 | 2.07 |
| X6_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X7_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X8_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| X9_M | 4.50 | 12.84 | 3.88 | 2.38 | 4.46 | 2.13 |
| TAP0 | 3.55 | 2.87 | 1.79 | 0.15 | 0.54 | 0.40 |
| TAP1 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP2 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP3 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP4 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP5 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP6 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP7 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| TAP8 | 3.55 | 2.87 | 1.79 | 0.15 | 0.54 | 0.40 |
| TAP9 | 3.55 | 2.90 | 1.81 | 0.15 | 0.54 | 0.40 |
| ITAP0 | 3.74 | 5.78 | 3.90 | 0.05 | 0.42 | 1.42 |
| ITAP8 | 3.74 | 5.78 | 3.90 | 0.05 | 0.42 | 1.42 |
| SP0 | 0.17 | 1.58 | 1.21 | 0.00 | 0.00 | 0.38 |
| SP0B | 0.17 | 1.59 | 1.35 | 0.00 | 0.00 | 0.23 |
| SP8 | 0.17 | 1.58 | 1.21 | 0.00 | 0.00 | 0.38 |
| SP8B | 0.17 | 1.59 | 1.35 | 0.00 | 0.00 | 0.23 |

spread of the nodes from X1's M to N8: 7.1 % of their mean (X2_M 12.84 fF to N4 13.76 fF)

A line node carries 11.2 to 13.8 fF of wiring against the 4.5 fF that the floorplan estimated for
its wire. About 4.4 fF of it couples to the node's own bank plates, which float in band 0 in series
with their MIMs, and 2.24 fF couples to the two neighbouring nodes, which switch the other way.
The first drawing had VCTRL and VBP 0.33 um either side of every node's run and the node in Metal2
up to the tap band, 14.0 fF a node, and band 0 at ss read 2.566 ns on it
(`doc/notes/17-extraction-band0.md`). Node 4 reaches X5 by the drop and not by a run along X5's
gap, so X5's M couples less to its input than every other M does; a 4.0 um stub of node 4 beside
X5's M run gives it back (2.35 fF of X5's M to line nodes against 2.38 fF for every other M), at the
price of 0.9 fF more on node 4, which makes node 4 the heaviest node and X4 0.3 to 0.6 % slow
(line bench, tt). The bit-5 plates start 2.0 um from the row
edge, which keeps the two rows' plates from coupling across it. The tap exits run beside the
half-cells' edges, clear of the plates: over the plates, an exit coupled 1.1 to 1.3 fF to floating
plates and through them back onto its own node (`doc/notes/21-tap-exits-over-plates.md`).

moltap's benches take this extraction with each group of parallel fingers written as one kit
device with m (`make line-netlist`, `tools/merge_fingers.py`, 706 fingers as 412 devices). The
areas and perimeters go to the nets they touch, and the kit's `pre_layout=0` stays on every device:
without it the kit adds its schematic overlap capacitance back, which made the line 11 % slower in
a first try. On the split deck the merged netlist gives the same edges to 0.05 ps.

The extracted line is signed off alone by `signoff run signoff/dl_line.toml` (clean-clone run of
be2a16d):

| figure | tt | ss | ff | schematic, tt / ss / ff |
|---|---|---|---|---|
| band_cover_low, tp_lo_ns (at most 2.5 ns) | 1.5842 | 2.3895 | 1.0799 | 1.4628 / 2.1732 / 1.0147 |
| dl_line.area_um2 | 7199.7 | | | |
| dl_line.wiring_fF | 1251.3 | | | |

The schematic column is band 0 at VREFH read the same way on the schematic with the floorplan's
estimates (commit 9a91e93). The extracted line is 6 to 10 % slower.

### Schematic against extracted

Every row whose bench simulates dl_line, on the extracted line (clean-clone run of be2a16d), on the
first extraction (clean-clone run of cd2086d, tap exits over the plates, CCTRL 36.5 x 36.5 um) and
on the schematic with the floorplan's estimates (clean-clone run of a3885ae). The blocks around the
line are their schematics in every run.

| row (limit) | bench | extracted (be2a16d), tt / ss / ff | first extraction (cd2086d) | schematic (a3885ae) | status |
|---|---|---|---|---|---|
| band_cover_low (<= 2.5 ns) | line | 1.589 / 2.392 / 1.079 | 1.600 / 2.414 / 1.090 | 1.463 / 2.172 / 1.015 | met |
| band_cover_high (>= 5.0 ns) | line | 9.029 / 15.343 / 5.231 | 9.018 / 15.330 / 5.225 | 8.928 / 14.910 / 5.301 | met |
| band_overlap (>= 10 %) | line | 21.6 / 25.1 / 15.5 | 22.3 / 25.7 / 15.9 | 16.8 / 19.3 / 11.5 | met |
| spacing_nominal (own row, <= 1 %) | line | 0.961 / 1.963 / 0.373 | 1.604 / 3.319 / 0.583 | 0.172 / 0.220 / 0.121 | unmet at ss |
| tap_spacing (<= 4 %, 30 seeds at tt) | line | 3.32 to 8.69, 28 of 30 over | 2.50 to 9.39, 23 of 30 over | 3.70 to 11.70, 29 of 30 over | unmet |
| phase_skew (<= 10 ps, 30 seeds at tt) | line | 0.79 to 39.9, 17 of 30 over | 3.1 to 57.7, 22 of 30 over | 1.19 to 35.1, 19 of 30 over | unmet |
| loop_root (0.55 to 0.75) | model | 0.638 / 0.715 / 0.680 | 0.574 / 0.645 / 0.620 | 0.670 / 0.627 / 0.738 | met |
| root_lo, root_hi (own rows, 0 to 1) | model | 0.261, 0.823 / 0.333, 0.819 / 0.356, 0.850 | 0.113, 0.785 / 0.161, 0.770 / 0.250, 0.824 | 0.282, 0.819 / 0.356, 0.822 / 0.415, 0.852 | met |
| root_lo_200mhz, root_hi_200mhz (own rows, 0 to 1) | model in the loop bench, 200 MHz | 0.080, 0.782 / 0.129, 0.769 / 0.252, 0.823 | -0.055, 0.749 / -0.025, 0.728 / 0.171, 0.809 | 0.154, 0.790 / 0.202, 0.783 / 0.339, 0.840 | met |
| standby_relock (<= 20 ps, 105 C) | model, droop from transistors, clock stopped with Q low | 13.6 / 27.2 / 7.07 | 14.17 / 27.31 / 8.92 | 9.07 / 17.68 / 8.64 | unmet at ss |
| lock_typical, lock_corners | loop | 1 / 1 / 1 | 1 / 0 / 1 | 1 / 1 / 1 | met |
| lock_200mhz | loop, 200 MHz | 1 / 1 / 0 | 1 / 1 / 0 | 1 / 1 / 1 | unmet at ff |
| tap8_error (<= 25 ps) | loop | 17.7 / 38.9 / 17.4 | 24.4 / 61.8 / 16.7 | 16.2 / 18.0 / 12.5 | unmet at ss |
| tap8_error_200mhz (stretch, <= 25 ps) | loop, 200 MHz | 35.4 / 28.9 / 72.2 | 33.4 / 20.3 / 73.3 | 20.8 / 28.6 / 32.1 | stretch, unmet |
| ripple_jitter (<= 8 ps p-p) | loop | 9.54 / 38.5 / 14.7 | 22.3 / 84.3 / 13.0 | 2.94 / 7.12 / 1.84 | unmet |
| power (<= 3 mW, tt) | loop | 1.134 | 1.135 | 1.15 | met (analog blocks) |
| model_agreement (<= 20 %) | loop against model | 37.9 / 79.8 / 25.7 | 45.4 / 121.6 / 25.2 | 27.5 / 56.2 / 36.2 | unmet |
| random_jitter (stretch, <= 3 ps) | model ESTIMATE | 1.33 / 1.62 / 1.06 | 1.33 / 1.62 / 1.06 | 1.31 / 1.66 / 1.05 | stretch, met |

The extracted line keeps its range, its band overlap and band 0 at ss. The tap exits over the
bank plates had split phase A from phase B (`doc/notes/21-tap-exits-over-plates.md`); with them
moved, the loop locks at every corner at 400 MHz, and the split that stays (split_ps 9.0 / 37.8 /
13.9 ps, 68.0 / 46.8 / 112.3 ps at 200 MHz) is the edge split of the first pre-stage against the
tap buffer, which grows with the node's edge time. It leaves ripple_jitter unmet everywhere,
tap8_error at ss and the lock at ff and 200 MHz. The extracted line's slope raised the loop gain
(A 28.1 / 21.4 / 25.6, and a_lo 73.1 at tt and 200 MHz), which put root_lo at 200 MHz below 0 on
the first extraction. The loop was then designed from that gain: CCTRL grew from 36.5 x 36.5 to
45.6 x 36.5 um, which takes B from 0.0147 to 0.0124 at tt, keeps loop_root under 0.75 at ss (0.715),
brings root_lo at 200 MHz to 0.080 / 0.129 / 0.252, and holds the standby droop at ff to 9.45 mV.
The lock at ss lies 0.46 half-windows above VSTAR in band 0, which gives `standby_relock` 27.2 ps
there (`band0_margin`).

## Sampler and hold path

The data edge runs from node 8 through a tap buffer and a tap_split (SP8, SP8B) to pd_amp A and
pd_amp B. The hold edge starts at node 0 of the line itself and passes ITAP0, a tap_split (SP0,
SP0B) and two pd_amp replicas (RA, RB) identical to the data amplifiers. In phase_gen each
replica ramps a 1.4 x 1.4 um cap_cmim, about a twelfth of CR, so it ramps faster than the data
amplifier from the same IAMP. A high-threshold inverter (8 um pmos, 0.3/0.26 um nmos) and a
2/4 um driver turn that ramp into TRK_A or TRK_B. The model command prints where the hold lands
in the data ramp as `hold_offset_ps` (88 / 121 / 65 ps at tt / ss / ff, clean-clone run, model
command on schematic blocks).

CR is the amplifier's own load. pd_amp's hold switch sits in its pull-down, so TRK low stops
the ramp and the level stays on CRA or CRB. No track switch stands between the amplifier and
the capacitor (see "Track switch").

## Filter

The share pulses are SHR_A = nor(TRK_A, QB, ENN) and SHR_B = nor(TRK_B, Q, ENN). A share opens
after its own hold and closes when the divider toggles, before the next launch reaches node 0.
Only the opening edges carry the non-overlap delay. Each amplifier's pull-up is gated by PH_A
or PH_B, which spans the window from its own hold to the end of its share, so a line much
shorter than Tp (band 0 at ff) never precharges a CR that is sharing. The wrong-sign bench holds
this at tt and ff (`wrong_sign_updates`, see README, Results).

CR is a 5 x 5 um cap_cmim (about 38 fF) and CCTRL a 45.6 x 36.5 um cap_cmim (about 2.5 pF). The
starve gates on VCTRL add about 0.45 pF (estimated from their gate area), and vwin adds 19 fF at
once and 134 fF behind its input filter (see "Bias and window"). The share bench in the
model command measures B with the line on VCTRL (0.0124 / 0.0127 / 0.0120 at tt / ss / ff,
clean-clone run of be2a16d, extracted line). It also measures the charge that the share gates leave on VCTRL, which acts
as an offset of the held level (`share_offset_mv` -13.8 / -11.7 / -17.3 mV, same run; see "Share
charge"). Both halves of each share gate have half-size dummies on VCTRL, driven by the
complementary signal. PRE loads VCTRL from PREV, which bias sets from PRESEL[1:0]. The project's
row `share_ratio` holds B within 15 % of 0.0125 at every corner from the share deck alone (the `share`
bench), so that a wrong CCTRL or CR shows without the sampler's runs.

## Standby and line enable

phase_gen stops the line for the STBY pin and for LINE_EN alike. A kit nand2b forms
SQ = STBY or not LINE_EN, and the kit flip-flop XF1 re-times SQ on CLK (SB1). SB1 closes the
launch gate and the share enable at once, and XF2 and XF3 hold the shares off for two more
cycles after the wake, so the first share after a wake lands by CLK cycle 3. The logic lowers
LINE_EN in register standby, in the out-of-range states and with CTRL.EN = 0, so each of them
stops the line and the shares as the pin does.

The line enable bench (`benches/line_en.sp`) runs the whole moltap with LINE_EN low for six
reference periods. The launch that the re-timing edge has already started finishes, so the line
stands still from the next reference edge on, and it starts again on the second reference edge
after the one that re-times LINE_EN's rise (`line_en_stop` 1 and `line_en_restart` 2 at tt, ss and
ff, clean-clone run of commit 3c3d449, schematic).

In standby the line stands with LAUNCH low. SP8 is then low and SP8B high, so amplifier B pulls
VB to 0 V. Amplifier A pulls VA to VDD while PH_A is low. If the clock stops with Q high, PH_A
stays high and VA floats. VCTRL's
leakage in that state is mostly the starve gates' tunnelling, which A's pmos share gate partly
returns (`doc/notes/46-standby-droop.md`). The model bench reads the droop on the whole
transistor deck in this state at 105 C (`benches/standby.sp`): 3.13 / 0.85 / 9.45 mV in 10 us at
tt / ss / ff (model bench, extracted line, clean-clone run of be2a16d), with the clock stopped with Q low.
With the clock stopped with Q high the droop at ff exceeds the 10 mV budget.

`make standby` runs the whole transistor deck with the extracted line at 105 C through 16 cycles of
lock, 10 us of pin standby with the clock stopped and the wake on the same clock
(`benches/standby_wake.sp`, `doc/notes/61-standby-wake.md`). In pin standby the logic leaves
SHARE_EN and LINE_EN high and PRE low, so STBY alone moves. On commit caa02f3:

| corner | band | droop (mV) | locked error (ps) | relock error, transistors (ps) | relock error, model (ps) |
|---|---|---|---|---|---|
| tt | 8 | 2.92 | 12.31 | 12.15 | 13.60 |
| ss | 0 | 0.60 | 30.03 | 30.50 | 27.21 |
| ff | 18 | 8.61 | 15.10 | 15.31 | 7.00 |

The relock error is the worst of both phases over wake cycles 12 to 20. At every corner the loop is
back within about 1 ps of its locked error by wake cycle 9, so the droop does not set the figure:
at ss the lock's distance from VSTAR in band 0 does (`band0_margin`), and at ff the A/B split that
the model does not hold. This deck's droop is lower than the model bench's because it enters
standby after 16 cycles of lock rather than 6 cycles from VSTAR.

## Bias and window

bias makes VBP from an rppd-fed pmos diode. IAMP, the gate line of the amplifiers' ramp sources,
is an nmos diode (1/0.26 um, with a 150 fF cap_cmim) fed by a pmos mirror whose diode is switched
by the band code's upper bits B2..B5. The mirror's input is a replica of the line's starve nmos
(1.15/0.457 um, a fifth of its W/L) with its gate on VSTAR, so the slope follows the line's fall current over corners. The
diode has 15.5 + 4 B2 + 8 B3 + 16 B4 + 32 B5 units of 0.5/0.5 um and the output 23.5 units, so
the ramp current goes as 1/(15.5 + 4 floor(code / 4)), close to 1/(14 + code), and the line's delay
goes as 14 + code (the fixed load of a stage is about 14 bank units at every corner, from the
line tables). Each mirror device has a source switch of its own width, so every finger drops the
same voltage. K_DL at one VCTRL grows with the band's delay, and the slope falls with it, so A
moves by 1.37 (tt) and 1.25 (ss) from 2.5 to 5 ns where it doubled with a fixed current
(`doc/notes/15-amp-slope-by-band.md`). A five-resistor rppd ladder from VDD gives VREFH, VQH, VSTAR and VREFL (0.725 / 0.693 /
0.661 / 0.597 V at tt, schematic, from the window deck of `signoff sim signoff/moltap.toml loop
--corner tt --at fref_mhz=400`). VQH lies midway between VSTAR
and VREFH. PRESEL[1:0] picks PREV from VREFL (0), VSTAR (1), VQH (2) or VREFH (3) through two levels
of transmission gates and one square of rppd, so the logic can preset VCTRL at the slow edge of a
band while it searches and at VSTAR on a hop. EN low turns all three branches off.

A probe decides 14 CLK_LOGIC cycles after it loads PRESEL (140 ns at 400 MHz), so PRE must bring
VCTRL from wherever the logic left it to the new preset within that time. The taps sit at mid-rail,
where both halves of a transmission gate conduct weakly, and CCTRL with the starve gates is about
2.4 pF. The ladder is therefore 4 um wide (about 92 uA, with taps of about 1.8 kohm at ss and
-40 C), each select gate is 40 um a half and the preset gate in cs_filter 16 um a half, all in
fingers of 8 um. PRN comes from an 8 / 4 um inverter, so that both halves of the preset gate turn
off together and their channel charges cancel on VCTRL to within 1.4 mV.
On the whole moltap with the line stopped (hand runs of the probe deck on the circuit of 7cb0369, dl_line extracted),
VCTRL is within these distances of its target 100 and 140 ns after a step across the window:

| step | tt, 27 C, 1.2 V | ss, 105 C, 1.14 V | ss, -40 C, 1.14 V | ss, -40 C, 1.26 V | ff, -40 C, 1.26 V | ff, 105 C, 1.14 V |
|---|---|---|---|---|---|---|
| VREFL to VREFH | 0.5 / 0.1 mV | 1.2 / 0.3 mV | 2.5 / 0.6 mV | - | - | - |
| VREFH to VREFL | 0.4 / 0.1 mV | 1.0 / 0.2 mV | 3.9 / 0.9 mV | 1.2 / 0.2 mV | 0.2 / 0.0 mV | 0.2 / 0.1 mV |

The time constant is about 18 ns at tt and 28 ns at ss, -40 C, 1.14 V, the slowest crossing (it was
120 ns there with 2 and 4 um gates and a 1 um ladder). The rows `recal_probe_early` and
`recal_preset_settled` hold the range check after a step from VREFL at that crossing with the line
running: 0.45 mV from VREFH at the decision and D8 early with ITAP8 leading by 271 ps
(clean-clone run of 7cb0369, dl_line extracted, the other blocks schematic). From 0 V,
as at power-up, VCTRL is within 0.1 mV of VREFH 200 ns after PRE rises at that crossing (the
logic's reset holds PRE high with PRESEL at VREFH; see the logic description for RST_N). The
logic bench takes these time constants from its line tables (`preset_tau_s`).

vwin compares VCTRL with VREFH and VREFL and raises HI above the window and LO below it. Each
comparator is an nmos pair (4 x 1 um) with a pmos mirror load (2 x 1 um) and a tail whose gate is
on VDD, followed by a pmos stage that copies the mirror's output device, so that it switches where
the pair balances, and an output inverter. While a flag is set, a switch joins a 0.6 um leg of the
mirror to the first stage's output, which adds 30 % to its pull-up. HI therefore sets at VREFH and
clears about 10 mV below it, and LO sets at VREFL and clears about 10 mV above it. Both comparators
take VCTRL through one rppd resistor of about 200 kohm (0.5 um wide, eight legs of 48 um) with a
7 x 7 um cap_cmim, a time constant of 27 ns at tt (31 ns at ss, 23 ns at ff). The two comparators
draw 4.8 uA at tt with VCTRL inside the window (operating point, commit a5a60a4).

The window bench (`benches/vwin.sp`) sweeps VCTRL up through the window and back down in 0.2 mV DC
steps. VREFH and VREFL come from the bias block, so its ladder's mismatch counts, and each trip is
read against the nominal ladder. The row window_trip holds the worst of the two setting errors over
30 seeds at tt to a third of the smallest half-window (60 mV at 1.14 V). These figures are from
commit a5a60a4, schematic, `signoff sim signoff/moltap.toml vwin --corner tt,ss,ff --samples 0`
for the corners and `signoff sim signoff/moltap.toml vwin` for the seeds:

| figure (mV) | tt | ss | ff | 30 seeds at tt |
|---|---|---|---|---|
| HI sets, from nominal VREFH | +0.16 | +0.25 | +0.05 | -6.74 to +7.46, sigma 3.32 |
| LO sets, from nominal VREFL | +0.45 | +0.46 | +0.32 | -6.16 to +6.64, sigma 3.36 |
| HI hysteresis | 10.73 | 11.71 | 9.94 | 9.93 to 11.52 |
| LO hysteresis | 10.32 | 11.51 | 9.54 | 9.33 to 11.13 |
| window_trip, worst setting error (at most 20) | 0.45 | 0.46 | 0.32 | 7.46, met |

The seeds' spread includes the ladder's own (then 1 um wide), 0.81 mV sigma at VREFH and 0.68 mV at VREFL, so the
offset's 3 sigma is about 10 mV, a sixth of the half-window. The DC sweep gives the static trip.
The same deck run as a transient ramp at 1 mV/us (`--at rate=1000`, commit a5a60a4, tt) reads every
trip within 0.25 mV of it. At 10 mV/us the flags set about 1 mV late and the hysteresis reads
2.6 mV wider, because the comparators' delay grows as the overdrive shrinks.

The filter keeps the A/B alternation from reading as a trip. The bench `benches/vwin_filter.sp`
couples a 100 MHz square onto VCTRL (the alternation at 200 MHz), ramps VCTRL through VREFH with
and without it, and lastly drifts VCTRL past VREFH at 120 mV/us (30 mV in 100 periods at 400 MHz).
From commit a5a60a4, schematic, `signoff sim signoff/moltap.toml vwin_filter --corner tt,ss,ff`:

| figure | tt | ss | ff |
|---|---|---|---|
| alternation on VCTRL, peak to peak (mV) | 6.57 | 6.23 | 6.90 |
| alternation on the filtered input, peak to peak (mV) | 0.56 | 0.47 | 0.66 |
| shift of HI's setting level under the alternation (mV) | 0.000 | 0.000 | 0.003 |
| HI after VCTRL passes its setting level on the drift (ns) | 70.7 | 94.1 | 54.1 |

HI sets where the mean of VCTRL crosses, whatever the phase that CLK_LOGIC reads. On the drift HI
sets 3.5 CLK_LOGIC cycles after VCTRL passes its setting level at tt and 200 MHz (7 at 400 MHz),
when VCTRL is 8.5 mV past it. The filter's lag is 27 ns of that, and the comparator at 0.8 uA a
side takes the rest.

The filter charges only through its resistor. Within 50 ps of a step on VCTRL, vwin takes the
charge of 19 fF (the resistor's near end), where the earlier comparators' two input gates took
11 fF. The remaining 134 fF (the capacitor, the two 4 um2 input gates and the resistor's far half)
follows with the 27 ns time constant, ten periods at 400 MHz (a hand-run step of 20 mV on VCTRL
from a 1 ohm source, tt, commit a5a60a4). A share moves VCTRL within a few hundred picoseconds,
so B at the share is still CR against C_T. Over the next ten periods the filter takes its part of
each step, about 6 % of C_T, which the loop sees as a slightly smaller B for slow changes. The loop
bench at tt (commit a5a60a4, `signoff sim signoff/moltap.toml loop --corner tt -j 2`) locks at
400 and 200 MHz with tap8_err 17.8 and 32.1 ps and a ripple of 3.9 ps, against 17.3, 32.1 and
3.6 ps in the clean-clone run of commit 1fa31c1. The note "Window comparators" gives what the
earlier comparators did and what the change moved in the model command.

Note that VSTAR is not yet taken from a replica of the sampler. The model command prints
`vstar_offset_mv`, the gap between the loop's V* (sampler and share charge) and the ladder's
VSTAR.

## Lock detector

lockdet's four kit flip-flops sample ITAP4, ITAP7, ITAP8 and ITAP9 on CK. At lock, TAP0's rising
edge finds TAP4 and TAP7 low and TAP9 high, with TAP8 switching at that moment: D8 reads early or
late, D7 and D9 give a window of Tp/8 on either side, and D4 tells a lock at Tp from one at 3Tp.

CK is TAP0 through two kit inverters (XLDCK1 and XLDCK2, inv_1), whose delay cancels the flops'
setup time, so that each flop decides where its tap's edge meets TAP0's own edge. A flop clocked
by TAP0 itself needs its D edge about a setup time (100 ps at tt, 140 ps at ss with the kit's
flip-flop and edges like ITAP8's, characterisation deck outside the project) before the clock, and
at ss that is more than band 0 leaves at 2.5 ns: the range check read late and the search stopped
in OOR_SHORT (`doc/notes/74-range-check-setup.md`). The probe bench (`benches/probe_settled.sp`)
reads the flops as the logic does, with band 0 preset to VREFH and SHARE_EN low, and sweeps the
period to find where D8 turns late (whole moltap, extracted line):

| corner | ITAP8 lead at 2.5 ns | D8 early down to a lead of | D8 late from a lead of | ITAP8 after TAP8 |
|---|---|---|---|---|
| tt | 897 ps | -2.8 ps | -11.6 ps | 6.4 ps |
| ss | 89 ps | -4.5 ps | -13.0 ps | 7.8 ps |

The flops therefore decide within 3 to 13 ps of the true crossing, late side, at both corners,
and at ss the range check keeps about 95 ps in hand at 2.5 ns. At the crossings of 1.14 and
1.26 V with -40 and 105 C the range check reads early with ITAP8 leading by 271 ps (ss, -40 C,
1.14 V) or more. These figures come from `signoff sim` runs of the probe bench on the circuit of
a0d3c7d (dl_line extracted, the other blocks schematic). The logic bench models the flops with this offset (the line table's `flop_offset_s`).

XLDCK1 and three inv_1 dummies are TAP0's whole load, four clock-pin inputs, as many as each
controller tap carries. The dummy flip-flop XFD0 is therefore clocked by TAP9.

## Band choice

`model/bandrule.py` holds the rule by which a band is chosen. A band is decided at its slow edge
(VREFL), searching upward from band 0 by probes 1, 2, 4 and so on until the first late reading
and then by bisection inside that interval, so no probe passes twice a band read early and a
reading modulo 2Tp cannot settle on 3Tp. A centring step then moves the lock toward VSTAR. The
rule is tested in `tests/test_bandrule.py`. The logic (`rtl/moltap_logic.sv`, `doc/logic.md`)
runs the same rule, and its cocotb bench checks that it picks the band that `model/bandrule.py`
picks. The line and loop benches still choose their band by a search at VSTAR.

## Power

The power row counts moltap's own supply current, the loop bench's VDD source (which feeds moltap
alone, but for the kick gates' bulk junctions), signed and averaged over the last 16 cycles judged for lock (1.136 mW at tt, commit
0b0ea20's circuit; `doc/notes/22-power-account.md`). The split by block comes from the split deck
at the lock point of tt (band 9, VCTRL 0.671 V, sharing off), with a probe in each block's supply
(`tools/power_split.py`, commit 0b0ea20, extracted line):

| block | mW at tt |
|---|---|
| dl_line | 0.662 |
| bias | 0.181 |
| phase_gen | 0.102 |
| pd_amp (four) | 0.054 |
| ref_buf | 0.047 |
| div2 (XDIV, XDIVL) | 0.036 |
| lockdet | 0.027 |
| kit cells (XAEN, XFD0, XL91..XL93) | 0.009 |
| vwin | 0.006 |
| cs_filter | 0.000 |
| moltap | 1.123 |
| logic (flow, typical Liberty, 100 MHz) | 0.826 |

The preset's wider ladder (about 0.08 mW more in bias, estimated from its current), lockdet's clock
inverters (XLDCK1, XLDCK2) and TAP0's three dummies (XL01..XL03) came after that run; `tools/power_split.py` counts the inverters with lockdet and the dummies with the kit cells. The
line takes most of the analog power, and bias a sixth. The logic's figure comes from the flow
bench on commit 1c6b2f7 (`doc/notes/60-logic-flow.md`), with four latch clock gates on 61 of its 105
flip-flops; with the analog part the IP takes about 1.96 mW against the 3 mW goal.

## Open design points

These points are open on main. Each is listed in `signoff/pending` with its figure.

- The six-bit bank covers 2.5-5.0 ns at tt, ss and ff with the overlap above 12 % (line bench,
  schematic, nominal; see "Six-bit band bank"). The window is still a fixed ladder that is not
  centred on the sampler's V* at each corner.
- The pmos halves of the share gates switch one inverter after their nmos halves.
- Band 0's margin at ss against the drawing's slow-down is 2 % to the first miss of standby_relock
  and about 8.5 % to the last, under twice the expected 7 % (see "Band 0 at ss").
- VCTRL still moves by about 20 mV before the first launch in the loop bench at tt, so the loop
  bench leaves its first six TAP0 edges out of the error series (`doc/notes/34-loop-start.md`).
- VCTRL's 10 us standby droop at ff, 105 C exceeds the 10 mV budget when the clock stops with Q
  high, since VA then floats (see "Standby and line enable"); the starve gates' tunnelling sets the
  droop (`doc/notes/46-standby-droop.md`).
- The corners need a window on the sampler's V* and mismatch sizing; a trial of both, with a
  six-bit bank, is recorded in `doc/notes/12-corner-redesign-trial.md`. Since the amplifiers'
  slope follows the band code, V* moves with the code too (73 mV between bands 9 and 31 at tt,
  model; about 190 mV from code 0 to 63 if it goes with the slope, `doc/notes/15-amp-slope-by-band.md`), so the replica's window moves with the band,
  and the model and line benches must read the window at each band they probe.
