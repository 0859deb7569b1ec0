* ref_buf, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Two inverters CLK_IN -> M -> CLK (does not invert), each a current into its node:
*   i(x) = I*(max(u,0)*kup(v(x)) + min(u,0)*kdn(v(x))),  u = tanh((VDD/2-v(in))/0.1),  v0 = 0.1 V
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* About 95 ps CLK_IN-to-CLK and 35 ps CLK edges into the dividers and phase_gen, as the
* transistor buffer gives in the open-loop deck.
.subckt ref_buf CLK_IN CLK VDD VSS
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func inv(vin, vx, vdd, i) {i*(max(tanh((vdd/2-vin)/0.1),0)*kup(vx,vdd,0.1)
+ + min(tanh((vdd/2-vin)/0.1),0)*kdn(vx,0.1))}
CIN CLK_IN VSS 6f
BM VSS M I = inv(V(CLK_IN,VSS), V(M,VSS), V(VDD,VSS), 130u)
CM M VSS 12f
BO VSS CLK I = inv(V(M,VSS), V(CLK,VSS), V(VDD,VSS), 1.2m)
CO CLK VSS 10f
.ends ref_buf
