* tap_split, behavioural view: a model of the transistor block, never part of the IP's netlist.
* OUT follows IN, OUTB is its complement, through two matched stages each (the plan's
* TAP8/TAP8B within 2 ps): stage 1 drives A = not IN and BX = IN with equal currents,
* stage 2 inverts them onto OUT and OUTB. Each stage is a current into its node:
*   i(x) = I*(max(u,0)*kup(v(x)) + min(u,0)*kdn(v(x))),  v0 = 0.1 V,
*   u = tanh((VDD/2-v(in))/w) for an inverter, -tanh(...) for the follower
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* About 100 ps IN-to-output into a pd_amp input, as the transistor split gives (89-113 ps).
.subckt tap_split IN OUT OUTB VDD VSS
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func drv(u, vx, vdd, i) {i*(max(u,0)*kup(vx,vdd,0.1) + min(u,0)*kdn(vx,0.1))}
CIN IN VSS 19.4f
BA VSS A I = drv(tanh((V(VDD,VSS)/2-V(IN,VSS))/0.1), V(A,VSS), V(VDD,VSS), 100u)
CA A VSS 8f
BX VSS BX I = drv(tanh((V(IN,VSS)-V(VDD,VSS)/2)/0.1), V(BX,VSS), V(VDD,VSS), 100u)
CX BX VSS 8f
BO VSS OUT I = drv(tanh((V(VDD,VSS)/2-V(A,VSS))/0.1), V(OUT,VSS), V(VDD,VSS), 500u)
CO OUT VSS 5f
BOB VSS OUTB I = drv(tanh((V(VDD,VSS)/2-V(BX,VSS))/0.1), V(OUTB,VSS), V(VDD,VSS), 500u)
COB OUTB VSS 5f
.ends tap_split
