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

* hold path: launch, two pre-stages, node 0 (next stage and two tap buffers), split, replica amplifiers
XPA LAUNCH NP VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XTPA NP TPA VDD 0 tap_buf
XIPA NP IPA VDD 0 tap_buf
XP0 NP N0 VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XP1 N0 N1 VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XT0 N0 TAP0 VDD 0 tap_buf
XI0 N0 ITAP0 VDD 0 tap_buf
XS0 ITAP0 SP0 SP0B VDD 0 tap_split
XRA SP0B VDD PH_A AEN_N IAMP RA VDD 0 pd_amp
XRB SP0 VDD PH_B AEN_N IAMP RB VDD 0 pd_amp

* data path: placed edges through 50 ohm and two kit inverters, stage, node 8, split, data amplifiers
VD DS 0 PWL(
.include sampler_edges.inc
+ )
RD DS DR 50
XD1 DN DR VDD 0 sg13g2_inv_1
XD2 DI DN VDD 0 sg13g2_inv_2
XP7 DI N7 VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XP8 N7 N8 VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XP9 N8 N9 VCTRL VBP
.include band_ports.inc
+ VDD 0 dl_stage
XT8 N8 TAP8 VDD 0 tap_buf
XI8 N8 ITAP8 VDD 0 tap_buf
XS8 ITAP8 SP8 SP8B VDD 0 tap_split
XAA SP8 TRK_A PH_A AEN_N IAMP VA VDD 0 pd_amp
XAB SP8B TRK_B PH_B AEN_N IAMP VB VDD 0 pd_amp
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD 0 cs_filter

* tap loads as in moltap: four clock pins on TAP0 (lockdet's) and on TAP8 (the controller's), each an inv_1
* as in the loop deck, a flip-flop's D pin on ITAP8 (lockdet's XF8) and on ITAP0 (the dummy XFD0), their
* clocks held low
VDDL VDDL 0 {vdd}
XL0A L0A TAP0 VDDL 0 sg13g2_inv_1
XL0B L0B TAP0 VDDL 0 sg13g2_inv_1
XL0C L0C TAP0 VDDL 0 sg13g2_inv_1
XL0D L0D TAP0 VDDL 0 sg13g2_inv_1
XL8A L8A TAP8 VDDL 0 sg13g2_inv_1
XL8B L8B TAP8 VDDL 0 sg13g2_inv_1
XL8C L8C TAP8 VDDL 0 sg13g2_inv_1
XL8D L8D TAP8 VDDL 0 sg13g2_inv_1
XF8 F8 F8N 0 ITAP8 RST_N VDD 0 sg13g2_dfrbp_1
XFD0 FD0 FD0N 0 ITAP0 RST_N VDD 0 sg13g2_dfrbp_1

* wire loads of the floorplan on the stages and on the nets that this deck shares with moltap
.include $ROOT/benches/sampler_wires.inc

* 200 time steps a reference period at the most, as in the loop deck
.tran 10p {tstop} 0 {tp/200}
.control
set numdgt=12
run
wrdata sampler.txt v(tap0) v(tap8) v(va) v(vb) v(trk_a) v(trk_b) v(shr_a) v(shr_b) v(launch) v(clk_in)
.endc
.end
