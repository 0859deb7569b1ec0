* lockdet, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Four rising-edge flip-flops clocked by TAP0, D4..D9 <- TAP4, TAP7, TAP8, TAP9, cleared while
* RST_N is low. Each: master-slave latches as currents into 2 fF nodes (g = 0.2 mS),
*   master m: i = g*(1-h(TAP0))*(VDD*h(D) - v(m)),  slave s: i = g*h(TAP0)*h(RST_N)*(v(m) - v(s)) - g*(1-h(RST_N))*v(s)
*   output: RC (80 ps) and a 150 uA driver, i = Imax*(h(s)*kup(v(Q)) - (1-h(s))*kdn(v(Q))), v0 = 0.15 V
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* h(x) = 0.5*(1+tanh((x - VDD/2)/0.03)). Loads: D pin 1.7 fF each; TAP0 11.1 fF for the four
* clock pins. Each kit clock pin draws 3.75 fF of charge for a full swing (D 1.72 fF;
* benches/behav/block_points.sp), but four of them delay TAP0 as 11.1 fF does
* (benches/behav/tap_paths.sp, band 1, 0.575 V, tt, the rest transistor: TAP0 to ITAP0
* -12.1 ps with the transistor lockdet, -12.3 ps with 11.1 fF here; 14.8 fF gave -17.7 ps,
* 7.4 fF -6.5 ps).
.subckt lockdet TAP0 TAP4 TAP7 TAP8 TAP9 RST_N D4 D7 D8 D9 VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.03))}
.func mst(ck, d, x, vdd) {0.2m*(1-h(ck,vdd))*(vdd*h(d,vdd) - x)}
.func slv(ck, rn, m, x, vdd) {0.2m*h(ck,vdd)*h(rn,vdd)*(m - x) - 0.2m*(1-h(rn,vdd))*x}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func drv(xin, vx, vdd) {150u*(h(xin,vdd)*kup(vx,vdd,0.15) - (1-h(xin,vdd))*kdn(vx,0.15))}
CCK TAP0 VSS 11.1f
CD4 TAP4 VSS 1.7f
CD7 TAP7 VSS 1.7f
CD8 TAP8 VSS 1.7f
CD9 TAP9 VSS 1.7f
CRS RST_N VSS 6.8f
BM4 VSS M4 I = mst(V(TAP0,VSS), V(TAP4,VSS), V(M4,VSS), V(VDD,VSS))
BM7 VSS M7 I = mst(V(TAP0,VSS), V(TAP7,VSS), V(M7,VSS), V(VDD,VSS))
BM8 VSS M8 I = mst(V(TAP0,VSS), V(TAP8,VSS), V(M8,VSS), V(VDD,VSS))
BM9 VSS M9 I = mst(V(TAP0,VSS), V(TAP9,VSS), V(M9,VSS), V(VDD,VSS))
BS4 VSS S4 I = slv(V(TAP0,VSS), V(RST_N,VSS), V(M4,VSS), V(S4,VSS), V(VDD,VSS))
BS7 VSS S7 I = slv(V(TAP0,VSS), V(RST_N,VSS), V(M7,VSS), V(S7,VSS), V(VDD,VSS))
BS8 VSS S8 I = slv(V(TAP0,VSS), V(RST_N,VSS), V(M8,VSS), V(S8,VSS), V(VDD,VSS))
BS9 VSS S9 I = slv(V(TAP0,VSS), V(RST_N,VSS), V(M9,VSS), V(S9,VSS), V(VDD,VSS))
CM4 M4 VSS 2f
CM7 M7 VSS 2f
CM8 M8 VSS 2f
CM9 M9 VSS 2f
CS4 S4 VSS 2f
CS7 S7 VSS 2f
CS8 S8 VSS 2f
CS9 S9 VSS 2f
RM4 M4 VSS 1g
RM7 M7 VSS 1g
RM8 M8 VSS 1g
RM9 M9 VSS 1g
RS4 S4 VSS 1g
RS7 S7 VSS 1g
RS8 S8 VSS 1g
RS9 S9 VSS 1g
RF4 S4 F4 10k
RF7 S7 F7 10k
RF8 S8 F8 10k
RF9 S9 F9 10k
CF4 F4 VSS 8f
CF7 F7 VSS 8f
CF8 F8 VSS 8f
CF9 F9 VSS 8f
BQ4 VSS D4 I = drv(V(F4,VSS), V(D4,VSS), V(VDD,VSS))
BQ7 VSS D7 I = drv(V(F7,VSS), V(D7,VSS), V(VDD,VSS))
BQ8 VSS D8 I = drv(V(F8,VSS), V(D8,VSS), V(VDD,VSS))
BQ9 VSS D9 I = drv(V(F9,VSS), V(D9,VSS), V(VDD,VSS))
CQ4 D4 VSS 3f
CQ7 D7 VSS 3f
CQ8 D8 VSS 3f
CQ9 D9 VSS 3f
.ends lockdet
