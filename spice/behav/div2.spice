* div2, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Divide-by-two on the rising CLK edge, Q = 0 while RST_N is low. Master-slave latches as
* currents into 2 fF nodes (g = 0.2 mS, tau 10 ps), h(x) = 0.5*(1+tanh((x - VDD/2)/0.03)):
*   master m:  i = g*(1-h(CLK))*(VDD*(1-h(Q)) - v(m))         tracks not Q while CLK is low
*   slave  s:  i = g*h(CLK)*h(RST_N)*(v(m) - v(s)) - g*(1-h(RST_N))*v(s)
*   QB = not s, Q = not QB: RC (90 ps) then current-limited drivers,
*        i = Imax*((1-h(in))*kup(v(out)) - h(in)*kdn(v(out))),  v0 = 0.15 V
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* CLK-to-QB about 100 ps and CLK-to-Q about 160 ps, as the transistor divider in the open-loop
* deck (QB 104/177 ps, Q 168/235 ps). As there, releasing RST_N while CLK is high toggles Q.
.subckt div2 CLK RST_N Q QB VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.03))}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func nd(xin, vx, vdd, imax) {imax*((1-h(xin,vdd))*kup(vx,vdd,0.15) - h(xin,vdd)*kdn(vx,0.15))}
CCK CLK VSS 6.1f
CRS RST_N VSS 2f
BM VSS M I = 0.2m*(1-h(V(CLK,VSS),V(VDD,VSS)))*(V(VDD,VSS)*(1-h(V(Q,VSS),V(VDD,VSS))) - V(M,VSS))
CM M VSS 2f
RMK M VSS 1g
BS VSS S I = 0.2m*h(V(CLK,VSS),V(VDD,VSS))*h(V(RST_N,VSS),V(VDD,VSS))*V(M,S)
+ - 0.2m*(1-h(V(RST_N,VSS),V(VDD,VSS)))*V(S,VSS)
CS S VSS 2f
RSK S VSS 1g
RD S SD 15k
CD SD VSS 6f
BQB VSS QB I = nd(V(SD,VSS), V(QB,VSS), V(VDD,VSS), 200u)
CQB QB VSS 3f
BQ VSS Q I = nd(V(QB,VSS), V(Q,VSS), V(VDD,VSS), 250u)
CQ Q VSS 3f
.ends div2
