* vwin, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Window comparators: HI = VCTRL above VREFH, LO = VCTRL below VREFL.
*   x = VDD*0.5*(1+tanh((v(+) - v(-))/5 mV)), filtered by 1 ns (the comparators' weak tails),
*   then an output driver of 100 uA: i = Imax*(h(f)*kup(v(out)) - (1-h(f))*kdn(v(out))), v0 = 0.15 V
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
.subckt vwin VCTRL VREFH VREFL HI LO VDD VSS
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func hf(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.05))}
.func drv(xin, vx, vdd) {100u*(hf(xin,vdd)*kup(vx,vdd,0.15) - (1-hf(xin,vdd))*kdn(vx,0.15))}
CVC VCTRL VSS 14f
CRH VREFH VSS 7f
CRL VREFL VSS 7f
BH XH VSS V = V(VDD,VSS)*0.5*(1+tanh(V(VCTRL,VREFH)/5m))
RH XH FH 100k
CH FH VSS 10f
BL XL VSS V = V(VDD,VSS)*0.5*(1+tanh(V(VREFL,VCTRL)/5m))
RL XL FL 100k
CL FL VSS 10f
BHI VSS HI I = drv(V(FH,VSS), V(HI,VSS), V(VDD,VSS))
CHI HI VSS 3f
BLO VSS LO I = drv(V(FL,VSS), V(LO,VSS), V(VDD,VSS))
CLO LO VSS 3f
.ends vwin
