* moltap sampler: hold path and data path of the phase detector, with sharing on and VCTRL held
* benches/moltap_bench.py sets the .param line and writes band_bits.inc, band_ports.inc and sampler_edges.inc
* (the data source's PWL points, one pair a line) next to the deck.
.param tp={1e-6/fref_mhz} bcode=0 vc=0.65 tstop=20n
VDD VDD 0 {vdd}

* reference clock, reset and controls; sharing on, preset off
VCK CKS 0 PULSE(0 {vdd} 0.6n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50
VRST RS 0 PWL(0 0 1n 0 1.05n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
VZ ZS 0 0
RSTB ZS STBY 1k
RSH ENS SHARE_EN 1k
RLE ENS LINE_EN 1k
RPR ZS PRE 1k
VVC VCS 0 {vc}
RVC VCS VCTRL 100
.include band_bits.inc
XREF CLK_IN CLK VDD 0 ref_buf
XDIV CLK RST_N Q QB VDD 0 div2
XPG CLK Q QB STBY LINE_EN SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD 0 phase_gen
* preset select at VSTAR
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB ENS PRESEL0 PRESEL1 B2 B3 B4 B5 VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
XAEN AEN_N ENS VDD 0 sg13g2_inv_1

* hold path: LAUNCH into a whole dl_line; node 0's split SP0/SP0B feeds the replica amplifiers
XHOLD LAUNCH TAP0 HTAP1 HTAP2 HTAP3 HTAP4 HTAP5 HTAP6 HTAP7 HTAP8 HTAP9 ITAP0 HITAP4 HITAP7 HITAP8 HITAP9
+ SP0 SP0B HSP8 HSP8B VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_line
XRA SP0B VDD PH_A AEN_N IAMP RA VDD 0 pd_amp
XRB SP0 VDD PH_B AEN_N IAMP RB VDD 0 pd_amp

* data path: placed edges through 50 ohm and two kit inverters into a second whole dl_line at the same
* VCTRL, VBP and band code; node 8's split SP8/SP8B feeds the data amplifiers
VD DS 0 PWL(
.include sampler_edges.inc
+ )
RD DS DR 50
XD1 DN DR VDD 0 sg13g2_inv_1
XD2 DLAUNCH DN VDD 0 sg13g2_inv_2
XDATA DLAUNCH DTAP0 DTAP1 DTAP2 DTAP3 DTAP4 DTAP5 DTAP6 DTAP7 TAP8 DTAP9 DITAP0 DITAP4 DITAP7 ITAP8 DITAP9
+ DSP0 DSP0B SP8 SP8B VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_line
XAA SP8 TRK_A PH_A AEN_N IAMP VA VDD 0 pd_amp
XAB SP8B TRK_B PH_B AEN_N IAMP VB VDD 0 pd_amp
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD 0 cs_filter

* tap loads as in moltap, on both copies. Clock pins are inv_1 inputs as in the loop deck: four on each
* tap (TAP0: lockdet's; TAP1..TAP8: the controller's; TAP9: XFD0's and three dummies), on their own
* supply VDDL
VDDL VDDL 0 {vdd}
XL0A L0A TAP0 VDDL 0 sg13g2_inv_1
XL0B L0B TAP0 VDDL 0 sg13g2_inv_1
XL0C L0C TAP0 VDDL 0 sg13g2_inv_1
XL0D L0D TAP0 VDDL 0 sg13g2_inv_1
XL8A L8A TAP8 VDDL 0 sg13g2_inv_1
XL8B L8B TAP8 VDDL 0 sg13g2_inv_1
XL8C L8C TAP8 VDDL 0 sg13g2_inv_1
XL8D L8D TAP8 VDDL 0 sg13g2_inv_1
XLH1A LH1A HTAP1 VDDL 0 sg13g2_inv_1
XLH1B LH1B HTAP1 VDDL 0 sg13g2_inv_1
XLH1C LH1C HTAP1 VDDL 0 sg13g2_inv_1
XLH1D LH1D HTAP1 VDDL 0 sg13g2_inv_1
XLH2A LH2A HTAP2 VDDL 0 sg13g2_inv_1
XLH2B LH2B HTAP2 VDDL 0 sg13g2_inv_1
XLH2C LH2C HTAP2 VDDL 0 sg13g2_inv_1
XLH2D LH2D HTAP2 VDDL 0 sg13g2_inv_1
XLH3A LH3A HTAP3 VDDL 0 sg13g2_inv_1
XLH3B LH3B HTAP3 VDDL 0 sg13g2_inv_1
XLH3C LH3C HTAP3 VDDL 0 sg13g2_inv_1
XLH3D LH3D HTAP3 VDDL 0 sg13g2_inv_1
XLH4A LH4A HTAP4 VDDL 0 sg13g2_inv_1
XLH4B LH4B HTAP4 VDDL 0 sg13g2_inv_1
XLH4C LH4C HTAP4 VDDL 0 sg13g2_inv_1
XLH4D LH4D HTAP4 VDDL 0 sg13g2_inv_1
XLH5A LH5A HTAP5 VDDL 0 sg13g2_inv_1
XLH5B LH5B HTAP5 VDDL 0 sg13g2_inv_1
XLH5C LH5C HTAP5 VDDL 0 sg13g2_inv_1
XLH5D LH5D HTAP5 VDDL 0 sg13g2_inv_1
XLH6A LH6A HTAP6 VDDL 0 sg13g2_inv_1
XLH6B LH6B HTAP6 VDDL 0 sg13g2_inv_1
XLH6C LH6C HTAP6 VDDL 0 sg13g2_inv_1
XLH6D LH6D HTAP6 VDDL 0 sg13g2_inv_1
XLH7A LH7A HTAP7 VDDL 0 sg13g2_inv_1
XLH7B LH7B HTAP7 VDDL 0 sg13g2_inv_1
XLH7C LH7C HTAP7 VDDL 0 sg13g2_inv_1
XLH7D LH7D HTAP7 VDDL 0 sg13g2_inv_1
XLH8A LH8A HTAP8 VDDL 0 sg13g2_inv_1
XLH8B LH8B HTAP8 VDDL 0 sg13g2_inv_1
XLH8C LH8C HTAP8 VDDL 0 sg13g2_inv_1
XLH8D LH8D HTAP8 VDDL 0 sg13g2_inv_1
XLH9A LH9A HTAP9 VDDL 0 sg13g2_inv_1
XLH9B LH9B HTAP9 VDDL 0 sg13g2_inv_1
XLH9C LH9C HTAP9 VDDL 0 sg13g2_inv_1
XLH9D LH9D HTAP9 VDDL 0 sg13g2_inv_1
XLD0A LD0A DTAP0 VDDL 0 sg13g2_inv_1
XLD0B LD0B DTAP0 VDDL 0 sg13g2_inv_1
XLD0C LD0C DTAP0 VDDL 0 sg13g2_inv_1
XLD0D LD0D DTAP0 VDDL 0 sg13g2_inv_1
XLD1A LD1A DTAP1 VDDL 0 sg13g2_inv_1
XLD1B LD1B DTAP1 VDDL 0 sg13g2_inv_1
XLD1C LD1C DTAP1 VDDL 0 sg13g2_inv_1
XLD1D LD1D DTAP1 VDDL 0 sg13g2_inv_1
XLD2A LD2A DTAP2 VDDL 0 sg13g2_inv_1
XLD2B LD2B DTAP2 VDDL 0 sg13g2_inv_1
XLD2C LD2C DTAP2 VDDL 0 sg13g2_inv_1
XLD2D LD2D DTAP2 VDDL 0 sg13g2_inv_1
XLD3A LD3A DTAP3 VDDL 0 sg13g2_inv_1
XLD3B LD3B DTAP3 VDDL 0 sg13g2_inv_1
XLD3C LD3C DTAP3 VDDL 0 sg13g2_inv_1
XLD3D LD3D DTAP3 VDDL 0 sg13g2_inv_1
XLD4A LD4A DTAP4 VDDL 0 sg13g2_inv_1
XLD4B LD4B DTAP4 VDDL 0 sg13g2_inv_1
XLD4C LD4C DTAP4 VDDL 0 sg13g2_inv_1
XLD4D LD4D DTAP4 VDDL 0 sg13g2_inv_1
XLD5A LD5A DTAP5 VDDL 0 sg13g2_inv_1
XLD5B LD5B DTAP5 VDDL 0 sg13g2_inv_1
XLD5C LD5C DTAP5 VDDL 0 sg13g2_inv_1
XLD5D LD5D DTAP5 VDDL 0 sg13g2_inv_1
XLD6A LD6A DTAP6 VDDL 0 sg13g2_inv_1
XLD6B LD6B DTAP6 VDDL 0 sg13g2_inv_1
XLD6C LD6C DTAP6 VDDL 0 sg13g2_inv_1
XLD6D LD6D DTAP6 VDDL 0 sg13g2_inv_1
XLD7A LD7A DTAP7 VDDL 0 sg13g2_inv_1
XLD7B LD7B DTAP7 VDDL 0 sg13g2_inv_1
XLD7C LD7C DTAP7 VDDL 0 sg13g2_inv_1
XLD7D LD7D DTAP7 VDDL 0 sg13g2_inv_1
XLD9A LD9A DTAP9 VDDL 0 sg13g2_inv_1
XLD9B LD9B DTAP9 VDDL 0 sg13g2_inv_1
XLD9C LD9C DTAP9 VDDL 0 sg13g2_inv_1
XLD9D LD9D DTAP9 VDDL 0 sg13g2_inv_1
* flip-flop D pins, clocks held low: lockdet's on ITAP4, ITAP7, ITAP8 and ITAP9 (XF8 on the data copy's
* ITAP8), the dummy XFD0's on ITAP0
XF8 F8 F8N 0 ITAP8 RST_N VDD 0 sg13g2_dfrbp_1
XFD0 FD0 FD0N 0 ITAP0 RST_N VDD 0 sg13g2_dfrbp_1
XFHITAP4 FHITAP4 FHITAP4N 0 HITAP4 RST_N VDD 0 sg13g2_dfrbp_1
XFHITAP7 FHITAP7 FHITAP7N 0 HITAP7 RST_N VDD 0 sg13g2_dfrbp_1
XFHITAP8 FHITAP8 FHITAP8N 0 HITAP8 RST_N VDD 0 sg13g2_dfrbp_1
XFHITAP9 FHITAP9 FHITAP9N 0 HITAP9 RST_N VDD 0 sg13g2_dfrbp_1
XFDITAP0 FDITAP0 FDITAP0N 0 DITAP0 RST_N VDD 0 sg13g2_dfrbp_1
XFDITAP4 FDITAP4 FDITAP4N 0 DITAP4 RST_N VDD 0 sg13g2_dfrbp_1
XFDITAP7 FDITAP7 FDITAP7N 0 DITAP7 RST_N VDD 0 sg13g2_dfrbp_1
XFDITAP9 FDITAP9 FDITAP9N 0 DITAP9 RST_N VDD 0 sg13g2_dfrbp_1
* the splits that feed no amplifier here carry one each as in moltap, its phase gate on and TRK high so
* that it takes no control line from phase_gen: the hold copy's SP8/SP8B (the data amplifiers'), the
* data copy's SP0/SP0B (the replica amplifiers')
XHA HSP8 VDD 0 AEN_N IAMP HVA VDD 0 pd_amp
XHB HSP8B VDD 0 AEN_N IAMP HVB VDD 0 pd_amp
XDRA DSP0B VDD 0 AEN_N IAMP DRA VDD 0 pd_amp
XDRB DSP0 VDD 0 AEN_N IAMP DRB VDD 0 pd_amp

* wire loads of the floorplan outside dl_line on every net that this deck shares with moltap, on both
* copies (the extraction holds the parts inside)
.include $ROOT/benches/sampler_wires.inc

* 10 Gohm from every node to ground: the band bank's off plates float at DC, and the operating point
* failed every stepping method at ff (band 25) with none and with 1 Tohm; on VCTRL it draws under 0.1 nA,
* a few uV over the run
.option rshunt=1e10

* 200 time steps a reference period at the most, as in the loop deck
.tran 10p {tstop} 0 {tp/200}
.control
set numdgt=12
run
wrdata sampler.txt v(tap0) v(tap8) v(va) v(vb) v(trk_a) v(trk_b) v(shr_a) v(shr_b) v(launch) v(clk_in)
.endc
.end
