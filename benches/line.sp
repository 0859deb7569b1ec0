* moltap line bench: the whole moltap open loop at one band and one VCTRL, every tap loaded by its next stage
* The command (benches/line_bench.py) sets .param vc, bcode, tstop and tmax behind this title line, puts its
* VCTRL search in place of the .control section and reads line.txt. To run it by hand, add those .param lines
* and the corner's model and cell includes.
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
RLE ENS LINE_EN 1k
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

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
VDD VDD 0 {vdd}

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

.option rshunt=1e9
.tran 1p {tstop} 0 {tmax}
.control
set num_threads=1
set numdgt=12
run
wrdata line.txt v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b) v(vctrl)
.endc
.end
