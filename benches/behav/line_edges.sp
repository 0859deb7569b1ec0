* moltap line bench for the behavioural-first bring-up: dl_line alone, launched as in the model
* bench's line deck (kit inverters from a 60 ps edge through 50 ohm, VBP from the bias block,
* VCTRL through 100 ohm, four kit inverter inputs on TAP0 and TAP8), but with the launch
* toggling every Tp = 2.5 ns as in the loop. Prints the TAP0-to-TAP8 delay of the first rising
* and falling edges after the operating point and of the third ones, for band bcode at VCTRL vc.
* tt, 27 C. Run in a folder built by `swap.sh -n` (it holds leaves.sp, dl_line.spice,
* wires_dl_line.spice and hdr_tt.sp): copy this deck there and run `ngspice -b line_edges.sp`.
.include hdr_tt.sp
.include leaves.sp
.include dl_line.spice
.param tp=2.5n bcode=1 vc=0.6
.option rshunt=1e9
VDD VDD 0 {vdd}
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2
VEN ENS 0 {vdd}
VVC VCS 0 {vc}
RVC VCS VC 100
XB ENS VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
XSL LAI ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 ST8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC VBP B0 B1 B2 B3 VDD 0 dl_line
XS0A S0A ST0 VDD 0 sg13g2_inv_1
XS0B S0B ST0 VDD 0 sg13g2_inv_1
XS0C S0C ST0 VDD 0 sg13g2_inv_1
XS0D S0D ST0 VDD 0 sg13g2_inv_1
XS8A S8A ST8 VDD 0 sg13g2_inv_1
XS8B S8B ST8 VDD 0 sg13g2_inv_1
XS8C S8C ST8 VDD 0 sg13g2_inv_1
XS8D S8D ST8 VDD 0 sg13g2_inv_1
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
meas tran t0r1 WHEN v(st0)=0.6 RISE=1
meas tran t8r1 WHEN v(st8)=0.6 RISE=1
meas tran t0f1 WHEN v(st0)=0.6 FALL=1
meas tran t8f1 WHEN v(st8)=0.6 FALL=1
meas tran t0r3 WHEN v(st0)=0.6 RISE=3
meas tran t8r3 WHEN v(st8)=0.6 RISE=3
meas tran t0f3 WHEN v(st0)=0.6 FALL=3
meas tran t8f3 WHEN v(st8)=0.6 FALL=3
let r1 = t8r1 - t0r1
let f1 = t8f1 - t0f1
let r3 = t8r3 - t0r3
let f3 = t8f3 - t0f3
echo "RES first rise $&r1 fall $&f1 third rise $&r3 fall $&f3"
.endc
.end
