* moltap tap-path bench for the behavioural-first bring-up: dl_line with its top-level loads
* (lockdet and the dummy flop on TAP0 / ITAP0, four kit inverter inputs on TAP8 and TAP9, the four
* pd_amp inputs on the splits, the wire loads of wires_moltap.spice), launched from a kit inverter
* (sg13g2_inv_2) that toggles every Tp = 2.5 ns; VCTRL through 100 ohm, VBP and IAMP from the
* bias block; band bcode at VCTRL vc. tt, 27 C.
* Prints, for the third rising and falling launch: LAUNCH to TAP0, TAP0 to TAP8, TAP0 to ITAP0,
* TAP8 to ITAP8, and the split outputs that start the data ramps (SP8 after ITAP8 rises, SP8B
* after it falls) and the replica ramps (SP0B after ITAP0 falls, SP0 after it rises). From them
* the hold path's lead over the data path, referred to the taps, per phase:
*   xa = (TAP0 f -> ITAP0 f -> SP0B r) - (TAP8 r -> ITAP8 r -> SP8 r)
*   xb = (TAP0 r -> ITAP0 r -> SP0 r) - (TAP8 f -> ITAP8 f -> SP8B r)
* so that the sampler bench's skew is dly = xa - e (phase A), xb - e (phase B).
* Run in a folder built by `swap.sh -n`: copy this deck there and run `ngspice -b tap_paths.sp`.
.include hdr_tt.sp
.include leaves.sp
.include dl_line.spice
.param tp=2.5n bcode=1 vc=0.575
.option rshunt=1e9
VDD VDD 0 {vdd}
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAUNCH LAN VDD 0 sg13g2_inv_2
CWLA LAUNCH 0 3f
VEN ENS 0 {vdd}
VRS RST_N 0 {vdd}
VVC VCS 0 {vc}
RVC VCS VC 100
XB ENS VBP IAMP VH VL VS PV VDD 0 bias
XDL LAUNCH TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 ITAP0 ITAP4 ITAP7 ITAP8 ITAP9 SP0 SP0B SP8 SP8B VC VBP B0 B1 B2 B3 VDD 0 dl_line
XLD TAP0 ITAP4 ITAP7 ITAP8 ITAP9 RST_N D4 D7 D8 D9 VDD 0 lockdet
XFD0 FD0 FD0N TAP0 ITAP0 RST_N VDD 0 sg13g2_dfrbp_1
XAMPA SP8 VDD 0 IAMP VA VDD 0 pd_amp
XAMPB SP8B VDD 0 IAMP VB VDD 0 pd_amp
XAMPRA SP0B VDD 0 IAMP RA VDD 0 pd_amp
XAMPRB SP0 VDD 0 IAMP RB VDD 0 pd_amp
CLA VA 0 40f
CLB VB 0 40f
CLRA RA 0 16f
CLRB RB 0 16f
XL80 L80 TAP8 VDD 0 sg13g2_inv_1
XL81 L81 TAP8 VDD 0 sg13g2_inv_1
XL82 L82 TAP8 VDD 0 sg13g2_inv_1
XL83 L83 TAP8 VDD 0 sg13g2_inv_1
XL90 L90 TAP9 VDD 0 sg13g2_inv_1
XL91 L91 TAP9 VDD 0 sg13g2_inv_1
XL92 L92 TAP9 VDD 0 sg13g2_inv_1
XL93 L93 TAP9 VDD 0 sg13g2_inv_1
CW_TAP0 TAP0 0 6f
CW_TAP9 TAP9 0 6f
CW_ITAP4 ITAP4 0 6f
CW_ITAP7 ITAP7 0 6f
CW_ITAP8 ITAP8 0 6f
CW_ITAP9 ITAP9 0 6f
VB0 B0S 0 {vdd*(bcode-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*floor(bcode/8)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
.control
set numdgt=8
tran 10p 16n 0 20p
meas tran lr WHEN v(launch)=0.6 RISE=3
meas tran lf WHEN v(launch)=0.6 FALL=3
meas tran t0r WHEN v(tap0)=0.6 RISE=3
meas tran t0f WHEN v(tap0)=0.6 FALL=3
meas tran t8r WHEN v(tap8)=0.6 RISE=3
meas tran t8f WHEN v(tap8)=0.6 FALL=3
meas tran i0r WHEN v(itap0)=0.6 RISE=3
meas tran i0f WHEN v(itap0)=0.6 FALL=3
meas tran i8r WHEN v(itap8)=0.6 RISE=3
meas tran i8f WHEN v(itap8)=0.6 FALL=3
meas tran s8 WHEN v(sp8)=0.6 RISE=3
meas tran s8b WHEN v(sp8b)=0.6 RISE=3
meas tran s0 WHEN v(sp0)=0.6 RISE=3
meas tran s0b WHEN v(sp0b)=0.6 RISE=3
let l0r = t0r - lr
let l0f = t0f - lf
let tr = t8r - t0r
let tf = t8f - t0f
let d0r = i0r - t0r
let d0f = i0f - t0f
let d8r = i8r - t8r
let d8f = i8f - t8f
let xa = (i0f - t0f + s0b - i0f) - (i8r - t8r + s8 - i8r)
let xb = (i0r - t0r + s0 - i0r) - (i8f - t8f + s8b - i8f)
echo "RES launch_tap0 rise $&l0r fall $&l0f line rise $&tr fall $&tf tap0_itap0 rise $&d0r fall $&d0f tap8_itap8 rise $&d8r fall $&d8f xa $&xa xb $&xb"
.endc
.end
