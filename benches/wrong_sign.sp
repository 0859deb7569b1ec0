* moltap wrong-sign bench: band 0 from the window's fast edge, twelve shares in track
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
RLE ENS LINE_EN 1k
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

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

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
