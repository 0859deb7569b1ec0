* dl_stage, behavioural view: a model of the transistor block for the behavioural-first loop,
* never part of the IP's netlist. Same name and ports as the transistor block.
*
* Two current-starved inverters IN -> M -> OUT (the stage does not invert). Each half sees its
* input through an RC of 80 ps (the inverter's own switching time) at node g and drives a current
* into its node's capacitance (positive = into the node):
*   i(x) = Ip*p(g)*kup(v(x)) - In(VCTRL)*n(g)*kdn(v(x))
*   p(g) = 0.5*(1+tanh((VDD/2-dv-v(g))/w)),  n(g) = 0.5*(1+tanh((v(g)-VDD/2-dv)/w))
* so a node rises at Ip/C (the VBP-starved pmos, fixed by the bias) and falls at In(VCTRL)/C.
* Knees: kup(v) = 1-exp((v-VDD)/vs) below VDD, (VDD-v)/vs above it; kdn(v) = 1-exp(-v/vs) above 0,
* v/vs below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* In(VCTRL): DC current of the transistor block's nmos starve stack (4u/0.5u under 2u/0.13u,
* VDS = 0.6 V, tt, 27 C), as a table. C: CM on M; on OUT, COUT plus the external load (next
* stage 12 fF, two tap_buf 3.6 fF, wire 2 fF), so both nodes carry C0 = 21 fF.
* Band bit k adds CBk on each node through a switch: 0.84 x the bank's cap_cmim value.
* Fitted to the transistor stage (chain of four, VBP 0.273 V, tt, 27 C; the bring-up note):
*   VCTRL 0.6 / 0.7 / 0.8 V, band 0: 392 / 324 / 299 ps a stage (this view 385 / 325 / 301);
*   VCTRL 0.6 V, band 15: 886 ps (this view about 880).
.subckt dl_stage IN OUT VCTRL VBP B0 B1 B2 B3 VDD VSS
.param ip=180u w=0.1 vs=0.1 dv=0.1
.func idn(vc) {1u*pwl(vc, 0.3,5, 0.4,25.4, 0.45,42.8, 0.5,65.7, 0.55,94.3, 0.6,128, 0.65,165.8,
+ 0.7,204.9, 0.75,241.6, 0.8,273.4, 0.85,300, 0.9,322.5, 1.2,400)}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func inv(vg, vx, vdd, vc) {ip*0.5*(1+tanh((vdd/2-dv-vg)/w))*kup(vx,vdd,vs)
+ - idn(vc)*0.5*(1+tanh((vg-vdd/2-dv)/w))*kdn(vx,vs)}
* input and bias loads of the transistor block (gate capacitance)
CIN IN VSS 12f
CVC VCTRL VSS 50f
CVB VBP VSS 127f
* first half: IN -> M
RG1 IN G1 10k
CG1 G1 VSS 8f
BM VSS M I = inv(V(G1,VSS), V(M,VSS), V(VDD,VSS), V(VCTRL,VSS))
CM M VSS 21f
* second half: M -> OUT
RG2 M G2 10k
CG2 G2 VSS 8f
BO VSS OUT I = inv(V(G2,VSS), V(OUT,VSS), V(VDD,VSS), V(VCTRL,VSS))
COUT OUT VSS 3.4f
* band bank: bit k adds CBk on M and on OUT through a switch closed while Bk is high
CM0 M KM0 3.44f
CM1 M KM1 6.76f
CM2 M KM2 13.33f
CM3 M KM3 26.41f
CO0 OUT KO0 3.44f
CO1 OUT KO1 6.76f
CO2 OUT KO2 13.33f
CO3 OUT KO3 26.41f
SM0 KM0 VSS B0 VSS bandsw
SM1 KM1 VSS B1 VSS bandsw
SM2 KM2 VSS B2 VSS bandsw
SM3 KM3 VSS B3 VSS bandsw
SO0 KO0 VSS B0 VSS bandsw
SO1 KO1 VSS B1 VSS bandsw
SO2 KO2 VSS B2 VSS bandsw
SO3 KO3 VSS B3 VSS bandsw
.model bandsw sw vt=0.6 vh=0.1 ron=100 roff=1e10
.ends dl_stage
