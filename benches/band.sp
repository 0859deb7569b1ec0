* moltap band table: the line alone, every band at both window edges, every tap loaded by its next stage
* benches/line_bench.py runs this circuit in two ways. For the band table it writes the launch and the
* band code as PWL sources in place of VLA and VB0..VB5 and steps through every band in one transient
* a window edge. For a single read it sets .param bcode and vc and keeps the sources below.
.include $ROOT/spice/dl_line.spice
.param tp={1e-6/fref_mhz} vc=0.65 bcode=0
VDD VDD 0 {vdd}

* launch: 60 ps edges through 50 ohm and two inverters
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2

* window and VBP from the bias block
VEN ENS 0 {vdd}
REN ENS EN 1k
* preset select at VSTAR
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB EN PRESEL0 PRESEL1 VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg

* VCTRL through 100 ohm
VVC VCS 0 {vc}
RVC VCS VC 100

* band code: each bit through 1 kohm into an inverter, so the sources carry the inverse. An inv_4 sets
* B5's 22 switch gates within the 0.7 ns that the line bench allows and checks (an inv_1 took 2 ns at ss)
VB0 B0S 0 {vdd*(1-(bcode-2*floor(bcode/2)))}
VB1 B1S 0 {vdd*(1-(floor(bcode/2)-2*floor(bcode/4)))}
VB2 B2S 0 {vdd*(1-(floor(bcode/4)-2*floor(bcode/8)))}
VB3 B3S 0 {vdd*(1-(floor(bcode/8)-2*floor(bcode/16)))}
VB4 B4S 0 {vdd*(1-(floor(bcode/16)-2*floor(bcode/32)))}
VB5 B5S 0 {vdd*(1-floor(bcode/32))}
RB0 B0S B0R 1k
RB1 B1S B1R 1k
RB2 B2S B2R 1k
RB3 B3S B3R 1k
RB4 B4S B4R 1k
RB5 B5S B5R 1k
XBD0 B0 B0R VDD 0 sg13g2_inv_4
XBD1 B1 B1R VDD 0 sg13g2_inv_4
XBD2 B2 B2R VDD 0 sg13g2_inv_4
XBD3 B3 B3R VDD 0 sg13g2_inv_4
XBD4 B4 B4R VDD 0 sg13g2_inv_4
XBD5 B5 B5R VDD 0 sg13g2_inv_4

XSL LAI TAP0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 TAP8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC VBP B0 B1 B2 B3 B4 B5 VDD 0 dl_line
* tap loads as in moltap with the controller's: lockdet on TAP0 and the internal taps, the dummy
* flip-flop on SI0 with three more on TAP9, four controller clock pins on TAP1..TAP8, 6 fF of wire on each
XLD TAP0 SI4 SI7 SI8 SI9 VDD D4 D7 D8 D9 VDD 0 lockdet
XFD0 FD0 FD0N ST9 SI0 VDD VDD 0 sg13g2_dfrbp_1
XL91 L91 L91N ST9 0 VDD VDD 0 sg13g2_dfrbp_1
XL92 L92 L92N ST9 0 VDD VDD 0 sg13g2_dfrbp_1
XL93 L93 L93N ST9 0 VDD VDD 0 sg13g2_dfrbp_1
XL1A L1A L1AN ST1 0 VDD VDD 0 sg13g2_dfrbp_1
XL1B L1B L1BN ST1 0 VDD VDD 0 sg13g2_dfrbp_1
XL1C L1C L1CN ST1 0 VDD VDD 0 sg13g2_dfrbp_1
XL1D L1D L1DN ST1 0 VDD VDD 0 sg13g2_dfrbp_1
XL2A L2A L2AN ST2 0 VDD VDD 0 sg13g2_dfrbp_1
XL2B L2B L2BN ST2 0 VDD VDD 0 sg13g2_dfrbp_1
XL2C L2C L2CN ST2 0 VDD VDD 0 sg13g2_dfrbp_1
XL2D L2D L2DN ST2 0 VDD VDD 0 sg13g2_dfrbp_1
XL3A L3A L3AN ST3 0 VDD VDD 0 sg13g2_dfrbp_1
XL3B L3B L3BN ST3 0 VDD VDD 0 sg13g2_dfrbp_1
XL3C L3C L3CN ST3 0 VDD VDD 0 sg13g2_dfrbp_1
XL3D L3D L3DN ST3 0 VDD VDD 0 sg13g2_dfrbp_1
XL4A L4A L4AN ST4 0 VDD VDD 0 sg13g2_dfrbp_1
XL4B L4B L4BN ST4 0 VDD VDD 0 sg13g2_dfrbp_1
XL4C L4C L4CN ST4 0 VDD VDD 0 sg13g2_dfrbp_1
XL4D L4D L4DN ST4 0 VDD VDD 0 sg13g2_dfrbp_1
XL5A L5A L5AN ST5 0 VDD VDD 0 sg13g2_dfrbp_1
XL5B L5B L5BN ST5 0 VDD VDD 0 sg13g2_dfrbp_1
XL5C L5C L5CN ST5 0 VDD VDD 0 sg13g2_dfrbp_1
XL5D L5D L5DN ST5 0 VDD VDD 0 sg13g2_dfrbp_1
XL6A L6A L6AN ST6 0 VDD VDD 0 sg13g2_dfrbp_1
XL6B L6B L6BN ST6 0 VDD VDD 0 sg13g2_dfrbp_1
XL6C L6C L6CN ST6 0 VDD VDD 0 sg13g2_dfrbp_1
XL6D L6D L6DN ST6 0 VDD VDD 0 sg13g2_dfrbp_1
XL7A L7A L7AN ST7 0 VDD VDD 0 sg13g2_dfrbp_1
XL7B L7B L7BN ST7 0 VDD VDD 0 sg13g2_dfrbp_1
XL7C L7C L7CN ST7 0 VDD VDD 0 sg13g2_dfrbp_1
XL7D L7D L7DN ST7 0 VDD VDD 0 sg13g2_dfrbp_1
XL8A L8A L8AN TAP8 0 VDD VDD 0 sg13g2_dfrbp_1
XL8B L8B L8BN TAP8 0 VDD VDD 0 sg13g2_dfrbp_1
XL8C L8C L8CN TAP8 0 VDD VDD 0 sg13g2_dfrbp_1
XL8D L8D L8DN TAP8 0 VDD VDD 0 sg13g2_dfrbp_1
CW_TAP0 TAP0 0 6f
CW_ST1 ST1 0 6f
CW_ST2 ST2 0 6f
CW_ST3 ST3 0 6f
CW_ST4 ST4 0 6f
CW_ST5 ST5 0 6f
CW_ST6 ST6 0 6f
CW_ST7 ST7 0 6f
CW_TAP8 TAP8 0 6f
CW_ST9 ST9 0 6f
CW_SI0 SI0 0 6f
CW_SI4 SI4 0 6f
CW_SI7 SI7 0 6f
CW_SI8 SI8 0 6f
CW_SI9 SI9 0 6f
.option rshunt=1e9
.control
set num_threads=1
set numdgt=12
op
echo "vrefh $&v(vh)"
echo "vrefl $&v(vl)"
tran 10p 20n 0 50p
wrdata band.txt v(tap0) v(tap8)
.endc
.end
