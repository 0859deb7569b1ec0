* moltap band table: the line alone, every band at both window edges, TAP0 and TAP8 loaded by their next stage
* benches/line_bench.py runs this circuit in two ways. For the band table it writes the launch and the
* band code as PWL sources in place of VLA and VB0..VB5 and steps through every band in one transient
* a window edge. For a single read it sets .param bcode and vc and keeps the sources below.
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
* the amplifiers' code divider in bias at code 0: this deck does not use IAMP
RBC ZS BC 1k
XB EN PRESEL0 PRESEL1 BC BC BC BC VBP IAMP VH VL VS PV VDD 0 bias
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
* TAP0 and TAP8, whose delay the table reads, carry four clock pins (lockdet's on TAP0, the controller's
* on TAP8, each an inv_1 as in the loop deck) and the part of their wire outside dl_line. The other taps stay bare: their loads
* move TAP0 to TAP8 by 0.02 %.
VDDL VDDL 0 {vdd}
XL0A L0A TAP0 VDDL 0 sg13g2_inv_1
XL0B L0B TAP0 VDDL 0 sg13g2_inv_1
XL0C L0C TAP0 VDDL 0 sg13g2_inv_1
XL0D L0D TAP0 VDDL 0 sg13g2_inv_1
XL8A L8A TAP8 VDDL 0 sg13g2_inv_1
XL8B L8B TAP8 VDDL 0 sg13g2_inv_1
XL8C L8C TAP8 VDDL 0 sg13g2_inv_1
XL8D L8D TAP8 VDDL 0 sg13g2_inv_1
CW_TAP0 TAP0 0 2.42f
CW_TAP8 TAP8 0 2.42f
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
