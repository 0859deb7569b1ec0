* moltap split deck: edge balance of the open loop at one band and one held VCTRL
* benches/split_run.py sets .param vc, bcode and rvc behind this title line, with the corner's
* models and the cells, and reads the lines that the control section prints.
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz}
.csparam tpc={tp}
.csparam vddc={vdd}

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

* VCTRL held through rvc (the runner gives 100 ohm unless told; 100 kohm leaves only the filter's own
* capacitor to hold it against the line's kicks)
VVC VCS 0 {vc}
RVC VCS VCTRL {rvc}

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
VDD VDD 0 {vdd}

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

.option rshunt=1e9
.control
set num_threads=1
set numdgt=12
let tp = tpc
let vdd_half = vddc/2
* the line may take up to twice the period, so the run holds the launch at 4 Tp and two periods more
let tstart = 0.6e-9 + 4*tp
let tstop = tstart + 5*tp
tran 1p $&tstop 0 5p

* check the preset and the stop time
let vc0 = v(vctrl)[0]
echo "vctrl_start $&vc0"
let tend = time[length(time)-1]
echo "t_end $&tend"

* time a rising edge of LAUNCH after tstart and the falling edge that follows it
meas tran lr when v(xdut.launch)=$&vdd_half rise=1 td=$&tstart
meas tran lf when v(xdut.launch)=$&vdd_half fall=1 td=$&lr

* follow both edges down the chain: pre-stage node, node 0, TAP0, ITAP0, node 8, TAP8, ITAP8
meas tran npr when v(xdut.xdl.np)=$&vdd_half rise=1 td=$&lr
meas tran npf when v(xdut.xdl.np)=$&vdd_half fall=1 td=$&lf
meas tran n0r when v(xdut.xdl.n0)=$&vdd_half rise=1 td=$&lr
meas tran n0f when v(xdut.xdl.n0)=$&vdd_half fall=1 td=$&lf
meas tran t0r when v(xdut.tap0)=$&vdd_half rise=1 td=$&lr
meas tran t0f when v(xdut.tap0)=$&vdd_half fall=1 td=$&lf
meas tran i0r when v(xdut.itap0)=$&vdd_half rise=1 td=$&lr
meas tran i0f when v(xdut.itap0)=$&vdd_half fall=1 td=$&lf
meas tran n8r when v(xdut.xdl.n8)=$&vdd_half rise=1 td=$&n0r
meas tran n8f when v(xdut.xdl.n8)=$&vdd_half fall=1 td=$&n0f
meas tran t8r when v(tap8)=$&vdd_half rise=1 td=$&t0r
meas tran t8f when v(tap8)=$&vdd_half fall=1 td=$&t0f
meas tran i8r when v(xdut.itap8)=$&vdd_half rise=1 td=$&i0r
meas tran i8f when v(xdut.itap8)=$&vdd_half fall=1 td=$&i0f

* split outputs: OUT follows its tap, OUTB is its inverse
meas tran s0r when v(xdut.sp0)=$&vdd_half rise=1 td=$&i0r
meas tran s0bf when v(xdut.sp0b)=$&vdd_half rise=1 td=$&i0f
meas tran s8r when v(xdut.sp8)=$&vdd_half rise=1 td=$&i8r
meas tran s8bf when v(xdut.sp8b)=$&vdd_half rise=1 td=$&i8f

* the next rising TAP0 and SP0, which phase B compares with
meas tran t0n when v(xdut.tap0)=$&vdd_half rise=1 td=$&t0f
meas tran s0n when v(xdut.sp0)=$&vdd_half rise=1 td=$&s0bf

* high time less Tp at each point of the launch chain
let d_launch = lf - lr - tp
let d_np = npf - npr - tp
let d_n0 = n0f - n0r - tp
let d_tap0 = t0f - t0r - tp
echo "d_launch $&d_launch"
echo "d_np $&d_np"
echo "d_n0 $&d_n0"
echo "d_tap0 $&d_tap0"

* line delay for each edge direction, nodes and taps
let line_rise = n8r - n0r
let line_fall = n8f - n0f
let tap_rise = t8r - t0r
let tap_fall = t8f - t0f
echo "line_rise $&line_rise"
echo "line_fall $&line_fall"
echo "tap_rise $&tap_rise"
echo "tap_fall $&tap_fall"

* errors at the taps, as the loop bench reads them, and at the sampler inputs
let e_a = t8r - t0f
let e_b = t8f - t0n
let split = e_a - e_b
let predicted = (tap_rise - tap_fall) - 2*d_tap0
echo "e_a $&e_a"
echo "e_b $&e_b"
echo "split $&split"
echo "split_predicted $&predicted"
let es_a = s8r - s0bf
let es_b = s8bf - s0n
let split_sampler = es_a - es_b
echo "es_a $&es_a"
echo "es_b $&es_b"
echo "split_sampler $&split_sampler"
.endc
.end
