* moltap line bench: the whole moltap open loop at one band and one VCTRL, every tap loaded by its next stage
* The command (benches/line_bench.py) sets .param vc, bcode, tstop and tmax behind this title line, puts its
* VCTRL search in place of the .control section and reads line.txt. To run it by hand, add those .param lines
* and the corner's model and cell includes.
.include $ROOT/spice/dl_line.spice
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz}

* reference clock: 60 ps edges through a 50 ohm source
VCK CKS 0 PULSE(0 {vdd} 0.3n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50

* control inputs through 1 kohm; sharing and preset off, so the loop is open; preset select at VSTAR
VRST RS 0 PWL(0 0 0.4n 0 0.45n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VZ ZS 0 0
RSTB ZS STBY 1k
RSH ZS SHARE_EN 1k
RPRE ZS PRE 1k
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k

* band code
VB0 B0S 0 {vdd*(bcode-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*(floor(bcode/8)-2*floor(bcode/16))}
VB4 B4S 0 {vdd*(floor(bcode/16)-2*floor(bcode/32))}
VB5 B5S 0 {vdd*floor(bcode/32)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
RB4 B4S B4 1k
RB5 B5S B5 1k

* VCTRL held through 100 ohm (the command moves it between windows of edges with alter)
VVC VCS 0 DC {vc}
RVC VCS VCTRL 100

XDUT CLK_IN RST_N EN STBY SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
VDD VDD 0 {vdd}

* controller loads: four flip-flop clock pins on every tap, as lockdet's on TAP0, each an inv_1 (a kit
* flip-flop's clock pin is an inverter of inv_1's sizes: four of either with 6 fF on a tap buffer move its
* edge by under 0.1 ps, and the inverter has a seventeenth of the flip-flop's transistors). Their own
* supply keeps the loads' current out of the IP's supply current.
VDDL VDDL 0 {vdd}
XL1A L1A TAP1 VDDL 0 sg13g2_inv_1
XL1B L1B TAP1 VDDL 0 sg13g2_inv_1
XL1C L1C TAP1 VDDL 0 sg13g2_inv_1
XL1D L1D TAP1 VDDL 0 sg13g2_inv_1
XL2A L2A TAP2 VDDL 0 sg13g2_inv_1
XL2B L2B TAP2 VDDL 0 sg13g2_inv_1
XL2C L2C TAP2 VDDL 0 sg13g2_inv_1
XL2D L2D TAP2 VDDL 0 sg13g2_inv_1
XL3A L3A TAP3 VDDL 0 sg13g2_inv_1
XL3B L3B TAP3 VDDL 0 sg13g2_inv_1
XL3C L3C TAP3 VDDL 0 sg13g2_inv_1
XL3D L3D TAP3 VDDL 0 sg13g2_inv_1
XL4A L4A TAP4 VDDL 0 sg13g2_inv_1
XL4B L4B TAP4 VDDL 0 sg13g2_inv_1
XL4C L4C TAP4 VDDL 0 sg13g2_inv_1
XL4D L4D TAP4 VDDL 0 sg13g2_inv_1
XL5A L5A TAP5 VDDL 0 sg13g2_inv_1
XL5B L5B TAP5 VDDL 0 sg13g2_inv_1
XL5C L5C TAP5 VDDL 0 sg13g2_inv_1
XL5D L5D TAP5 VDDL 0 sg13g2_inv_1
XL6A L6A TAP6 VDDL 0 sg13g2_inv_1
XL6B L6B TAP6 VDDL 0 sg13g2_inv_1
XL6C L6C TAP6 VDDL 0 sg13g2_inv_1
XL6D L6D TAP6 VDDL 0 sg13g2_inv_1
XL7A L7A TAP7 VDDL 0 sg13g2_inv_1
XL7B L7B TAP7 VDDL 0 sg13g2_inv_1
XL7C L7C TAP7 VDDL 0 sg13g2_inv_1
XL7D L7D TAP7 VDDL 0 sg13g2_inv_1
XL8A L8A TAP8 VDDL 0 sg13g2_inv_1
XL8B L8B TAP8 VDDL 0 sg13g2_inv_1
XL8C L8C TAP8 VDDL 0 sg13g2_inv_1
XL8D L8D TAP8 VDDL 0 sg13g2_inv_1

.option rshunt=1e9
.tran 1p {tstop} 0 {tmax}
.control
set num_threads=1
set numdgt=12
run
wrdata line.txt v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b) v(vctrl)
.endc
.end
