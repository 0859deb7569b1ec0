* moltap closed loop for the behavioural-first bring-up: 400 MHz reference, tt, 27 C, band 1.
* The leaf blocks come from leaves.sp, which swap.sh writes beside this deck: each block is
* either its behavioural view (spice/behav/<block>.spice) or the transistor block. The levels
* above (dl_line.spice, moltap.spice, with their wire-load files) and the corner header
* (hdr_tt.sp: kit model sections, .param vdd and the kit's standard cells) are copied from the
* transistor source folder.
* Inputs are driven through real source impedances with real edges; every tap carries the
* controller's next stage (four kit cells a tap). The loop starts from the operating point
* with VCTRL preset to vc0 (.ic holds it during the operating point only), SHARE_EN high, PRE low.
* Band 1 is the model bench's band for 400 MHz at tt. The model bench puts its lock near
* VCTRL 0.62 V from the first edges after the operating point; in steady state (chain_stage.sp,
* and the line with the third launched edge) band 1 gives 2.5 ns near 0.575 V, so vc0 = 0.575 V.
* That was with the blocks of the bring-up note's runs (window VREFL 0.538 V, VSTAR 0.602 V,
* VREFH 0.666 V). The later bias ladder puts the window at 0.597 / 0.661 / 0.725 V, below which
* band 1's lock point (about 0.578 V with the later stage) now lies; the loop itself does not use
* the window. With the transistor cs_filter, swap.sh adds an .ic on the inner node of its CCTRL
* (cap_cmim).
.include hdr_tt.sp
.include leaves.sp
.include dl_line.spice
.include moltap.spice
.param tp=2.5n bcode=1
.param vc0=0.575
VDD VDD 0 {vdd}
VCK CKS 0 PULSE(0 {vdd} 1n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50
VRST RS 0 PWL(0 0 2n 0 2.1n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VSTB STS 0 0
RSTB STS STBY 1k
VSH SHS 0 {vdd}
RSH SHS SHARE_EN 1k
VPRE PRS 0 0
RPRE PRS PRE 1k
VB0 B0S 0 {vdd*(bcode-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*floor(bcode/8)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
XDUT CLK_IN RST_N EN STBY SHARE_EN PRE B0 B1 B2 B3 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
* controller's next stage: four kit inverter inputs a tap
XLD1_0 L1_0 TAP1 VDD 0 sg13g2_inv_1
XLD1_1 L1_1 TAP1 VDD 0 sg13g2_inv_1
XLD1_2 L1_2 TAP1 VDD 0 sg13g2_inv_1
XLD1_3 L1_3 TAP1 VDD 0 sg13g2_inv_1
XLD2_0 L2_0 TAP2 VDD 0 sg13g2_inv_1
XLD2_1 L2_1 TAP2 VDD 0 sg13g2_inv_1
XLD2_2 L2_2 TAP2 VDD 0 sg13g2_inv_1
XLD2_3 L2_3 TAP2 VDD 0 sg13g2_inv_1
XLD3_0 L3_0 TAP3 VDD 0 sg13g2_inv_1
XLD3_1 L3_1 TAP3 VDD 0 sg13g2_inv_1
XLD3_2 L3_2 TAP3 VDD 0 sg13g2_inv_1
XLD3_3 L3_3 TAP3 VDD 0 sg13g2_inv_1
XLD4_0 L4_0 TAP4 VDD 0 sg13g2_inv_1
XLD4_1 L4_1 TAP4 VDD 0 sg13g2_inv_1
XLD4_2 L4_2 TAP4 VDD 0 sg13g2_inv_1
XLD4_3 L4_3 TAP4 VDD 0 sg13g2_inv_1
XLD5_0 L5_0 TAP5 VDD 0 sg13g2_inv_1
XLD5_1 L5_1 TAP5 VDD 0 sg13g2_inv_1
XLD5_2 L5_2 TAP5 VDD 0 sg13g2_inv_1
XLD5_3 L5_3 TAP5 VDD 0 sg13g2_inv_1
XLD6_0 L6_0 TAP6 VDD 0 sg13g2_inv_1
XLD6_1 L6_1 TAP6 VDD 0 sg13g2_inv_1
XLD6_2 L6_2 TAP6 VDD 0 sg13g2_inv_1
XLD6_3 L6_3 TAP6 VDD 0 sg13g2_inv_1
XLD7_0 L7_0 TAP7 VDD 0 sg13g2_inv_1
XLD7_1 L7_1 TAP7 VDD 0 sg13g2_inv_1
XLD7_2 L7_2 TAP7 VDD 0 sg13g2_inv_1
XLD7_3 L7_3 TAP7 VDD 0 sg13g2_inv_1
XLD8_0 L8_0 TAP8 VDD 0 sg13g2_inv_1
XLD8_1 L8_1 TAP8 VDD 0 sg13g2_inv_1
XLD8_2 L8_2 TAP8 VDD 0 sg13g2_inv_1
XLD8_3 L8_3 TAP8 VDD 0 sg13g2_inv_1
.ic v(VCTRL)={vc0}
.option rshunt=1e12
.control
set numdgt=12
tran 5p 100n 0 10p
wrdata loop.txt v(xdut.tap0) v(tap8) v(vctrl) v(xdut.va) v(xdut.vb) v(xdut.ra) v(xdut.rb) v(xdut.trk_a) v(xdut.trk_b) v(xdut.shr_a) v(xdut.shr_b) v(xdut.launch) v(xdut.q) v(clk_in) v(hi) v(lo) v(d8)
.endc
.end
