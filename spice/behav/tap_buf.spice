* tap_buf, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Two inverters IN -> M -> OUT (does not invert). Each is a current into its node:
*   i(x) = I*(max(u,0)*kup(v(x)) + min(u,0)*kdn(v(x))),  u = tanh((VDD/2-v(in))/w),  v0 = 0.1 V
* The first inverter is weak and soft (30 uA, w = 0.2 V) like the 0.6u/0.3u one, so the delay grows with a slow
* input as the transistor buffer's does; the second (w = 0.1 V) drives the tap's load.
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* The second inverter drives 450 uA: the tap's delay then grows with its load as the transistor
* buffer's does (benches/behav/tap_paths.sp, band 1, 0.575 V, tt, the rest transistor: TAP0 to
* ITAP0 -12.7 ps, TAP8 to ITAP8 +10.0 / +10.6 ps; transistor -12.1 and +12.0 / +12.7 ps; the
* 300 uA it had gave -15.9 and +15.7 / +14.9 ps).
* Node to tap on the transistor stage's node (chain_stage.sp, band 1, 0.6 V, unloaded tap): not
* re-measured with 450 uA; with 300 uA this view gave 148 / 158 ps rising / falling on its own
* stage view's node, the transistor buffer 128 / 144 ps on the transistor stage's node.
.subckt tap_buf IN OUT VDD VSS
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func inv(vin, vx, vdd, i, w) {i*(max(tanh((vdd/2-vin)/w),0)*kup(vx,vdd,0.1)
+ + min(tanh((vdd/2-vin)/w),0)*kdn(vx,0.1))}
CIN IN VSS 1.8f
BM VSS M I = inv(V(IN,VSS), V(M,VSS), V(VDD,VSS), 30u, 0.2)
CM M VSS 6f
BO VSS OUT I = inv(V(M,VSS), V(OUT,VSS), V(VDD,VSS), 450u, 0.1)
COUT OUT VSS 3f
.ends tap_buf
