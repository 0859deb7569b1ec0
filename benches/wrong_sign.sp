* moltap wrong-sign bench: band 0 from the window's fast edge, twelve shares in track
.include $ROOT/spice/dl_line.spice
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz} vc0=0.7 tshare={0.6n + 2.25*tp}
VDD VDD 0 {vdd}

* reference clock, 60 ps edges through 50 ohm
VCK CKS 0 PULSE(0 {vdd} 0.6n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50

* control inputs through 1 kohm, as the logic's drivers leave them in track
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VZ ZS 0 0
RSTB ZS STBY 1k
RPRE ZS PRE 1k
* preset select at VSTAR
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
RB0 ZS B0 1k
RB1 ZS B1 1k
RB2 ZS B2 1k
RB3 ZS B3 1k
RB4 ZS B4 1k
RB5 ZS B5 1k

* sharing starts after the first two launches, with VCTRL still at its preset
VSH SHS 0 PWL(0 0 {tshare} 0 {tshare+60p} {vdd})
RSH SHS SHARE_EN 1k

XDUT CLK_IN RST_N EN STBY SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap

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

* preset: VCTRL and the inner node of CCTRL at VREFH, held through the operating point and then released
.ic v(vctrl)={vc0} v(xdut.xcs.xcc.1)={vc0}
.option rshunt=1e9

* the corner's reference frequency, read back as a voltage in the operating point
VFREF FREF 0 {fref_mhz}
RFREF FREF 0 1meg

.control
set num_threads=1
set numdgt=12

* read the window's fast edge and the period from the operating point
op
let vhv = v(xdut.vrefh)
let tpv = 1e-6/v(fref)
let tsv = 0.6e-9 + 15.6*tpv
set vh = $&vhv
set tstop = $&tsv
echo "preset vrefh $vh"
echo "tp $&tpv"
echo "tstop $tstop"

* run with VCTRL preset there
alterparam vc0 = $vh
reset
tran 10p $tstop 0 20p
let tend = time[length(time)-1]
echo "tend $&tend"
wrdata wrong_sign.txt v(xdut.tap0) v(tap8) v(vctrl) v(xdut.vrefh) v(xdut.shr_a) v(xdut.shr_b) v(share_en) v(xdut.va) v(xdut.vb) v(xdut.q)
.endc
.end
