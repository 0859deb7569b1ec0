* moltap probe body: a search probe on the whole transistor deck, band and PRESEL from the deck's .param line
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz}
.param tstop={tread + (nread + 0.5)*2*tp}
.param tmax={tp/50}
VDD VDD 0 {vdd}

* reference clock, 60 ps edges through 50 ohm
VCK CKS 0 PULSE(0 {vdd} 0.6n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50

* control inputs through 1 kohm, as a probe leaves them: PRE high, SHARE_EN low, the line running
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
RLE ENS LINE_EN 1k
RPRE ENS PRE 1k
VZ ZS 0 0
RSTB ZS STBY 1k
RSH ZS SHARE_EN 1k

* preset select: psel0 through the operating point, psel1 from tstep on
VPS0 PS0S 0 PWL(0 {vdd*(psel0-2*floor(psel0/2))} {tstep} {vdd*(psel0-2*floor(psel0/2))}
+ {tstep+60p} {vdd*(psel1-2*floor(psel1/2))})
VPS1 PS1S 0 PWL(0 {vdd*floor(psel0/2)} {tstep} {vdd*floor(psel0/2)} {tstep+60p} {vdd*floor(psel1/2)})
RPS0 PS0S PRESEL0 1k
RPS1 PS1S PRESEL1 1k

* band code bcode on the six bits
VB0 B0S 0 {vdd*(floor(bcode/1)-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*(floor(bcode/8)-2*floor(bcode/16))}
VB4 B4S 0 {vdd*(floor(bcode/16)-2*floor(bcode/32))}
VB5 B5S 0 {vdd*(floor(bcode/32)-2*floor(bcode/64))}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
RB4 B4S B4 1k
RB5 B5S B5 1k

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

* 1 Gohm from every node to ground: the band bank's off plates float at DC
.option rshunt=1e9

.tran 10p {tstop} 0 {tmax}

* the deck's timing, read back as voltages
VPTP PTP 0 {tp}
VPTSTEP PTSTEP 0 {tstep}
VPTREAD PTREAD 0 {tread}
VPNREAD PNREAD 0 {nread}
VPTSTOP PTSTOP 0 {tstop}

.control
set num_threads=1
set numdgt=12
run
let tend = time[length(time)-1]
let v0 = v(vctrl)[0]
let vl = v(xdut.vrefl)[0]
let vh = v(xdut.vrefh)[0]
let tpv = v(ptp)[0]
let tsv = v(ptstep)[0]
let trv = v(ptread)[0]
let nrv = v(pnread)[0]
let tov = v(ptstop)[0]
echo "preset vctrl $&v0 vrefl $&vl vrefh $&vh"
echo "tp $&tpv"
echo "tstep $&tsv"
echo "tread $&trv"
echo "nread $&nrv"
echo "tstop $&tov"
echo "tend $&tend"
wrdata probe.txt v(xdut.tap0) v(tap8) v(xdut.itap8) v(d8) v(d4) v(vctrl) v(xdut.vrefh) v(xdut.prev)
.endc
