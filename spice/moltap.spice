* moltap top level
.subckt moltap CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD VSS
XREF CLK_IN CLK VDD VSS ref_buf
XDIV CLK RST_N Q QB VDD VSS div2
XDIVL Q RST_N CLK_LOGIC CLK_LOGICB VDD VSS div2
XPG CLK Q QB STBY LINE_EN SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD VSS phase_gen
XDL LAUNCH TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 ITAP0 ITAP4 ITAP7 ITAP8 ITAP9 SP0 SP0B SP8 SP8B VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_line
XAMPA SP8 TRK_A PH_A AEN_N IAMP VA VDD VSS pd_amp
XAMPB SP8B TRK_B PH_B AEN_N IAMP VB VDD VSS pd_amp
XAMPRA SP0B VDD PH_A AEN_N IAMP RA VDD VSS pd_amp
XAMPRB SP0 VDD PH_B AEN_N IAMP RB VDD VSS pd_amp
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD VSS cs_filter
XBIAS EN PRESEL0 PRESEL1 B2 B3 B4 B5 VBP IAMP VREFH VREFL VSTAR PREV VDD VSS bias
XWIN VCTRL VREFH VREFL HI LO VDD VSS vwin
XLD LDCK ITAP4 ITAP7 ITAP8 ITAP9 RST_N D4 D7 D8 D9 VDD VSS lockdet
* lockdet's clock: TAP0 through two kit inverters, whose delay tracks the flops' setup time, so that a
* flop reads its tap against TAP0's edge itself. The first inverter and three inv_1 dummies give TAP0
* the four clock-pin loads that every tap carries.
XLDCK1 LDCKB TAP0 VDD VSS sg13g2_inv_1
XLDCK2 LDCK LDCKB VDD VSS sg13g2_inv_1
XL01 L01 TAP0 VDD VSS sg13g2_inv_1
XL02 L02 TAP0 VDD VSS sg13g2_inv_1
XL03 L03 TAP0 VDD VSS sg13g2_inv_1
XAEN AEN_N EN VDD VSS sg13g2_inv_1
* dummy flip-flop: its D pin on ITAP0 matches lockdet's XF8 on ITAP8, so both splits' buffers carry the
* same load. Clock it from TAP9, since TAP0 may carry no more than lockdet's four clock pins.
XFD0 FD0 FD0N TAP9 ITAP0 RST_N VDD VSS sg13g2_dfrbp_1
* TAP9 dummies: with XFD0, four clock pins like every other tap (an inv_1 loads a tap buffer as a kit
* flip-flop's clock pin does, within 0.1 ps)
XL91 L91 TAP9 VDD VSS sg13g2_inv_1
XL92 L92 TAP9 VDD VSS sg13g2_inv_1
XL93 L93 TAP9 VDD VSS sg13g2_inv_1
.include wires_moltap.spice
.ends moltap
