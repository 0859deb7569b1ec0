* dl_stage, behavioural view: a model of the transistor block for the behavioural-first loop,
* never part of the IP's netlist. Same name and ports as the transistor block.
*
* Two current-starved inverters IN -> M -> OUT (the stage does not invert). Each half sees its
* input through two RC filters, P (40 ps) for its pull-up and N (80 ps) for its pull-down, and
* drives a current into its node's capacitance (positive = into the node):
*   i(x) = Ip*p(vP)*kup(v(x)) - In(VCTRL)*n(vN)*kdn(v(x))
*   p(g) = 0.5*(1+tanh((VDD/2-dvp-v(g))/wp)),  n(g) = 0.5*(1+tanh((v(g)-VDD/2-dvn)/wn))
* so a node rises at Ip/C (the VBP-starved pmos, fixed by the bias) and falls at In(VCTRL)/C.
* The pull-up turns on late (dvp = 0.3 V): the transistor's pmos switch passes the starve
* current only once its gate is well down and the nmos side has let go, so the rising half
* slows with a slow input, as the transistor's does (half delays below).
* Knees: kup(v) = 1-exp((v-VDD)/vs) below VDD, (VDD-v)/vs above it; kdn(v) = 1-exp(-v/vs) above 0,
* v/vs below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* In(VCTRL): DC current of the transistor block's nmos starve stack (5u/0.5u under 2u/0.13u,
* VDS = 0.6 V, tt, 27 C), as a table. Ip: the pmos stack (16u/0.5u at VBP 0.273 V under
* 4u/0.13u) gives 270 uA at VSD 0.6 V; 300 uA fits the delays. Ip does not follow VBP (the
* transistor's falls by 0.43 uA for each mV VBP rises). Currents and gate loads below from
* benches/behav/block_points.sp (schematic).
* C: CM = 14.25 fF on M; on OUT, COUT 1.15 fF plus the next stage's CIN 8 fF, two tap_buf
* inputs 3.6 fF and 2 fF of wire = 14.75 fF; each node also
* carries the next half's two 4 fF filter caps through their resistors. These are effective
* switching loads, fitted; CIN is below the 12 fF that a full-swing charge measurement gives, so
* that COUT stays positive. OUT carries 0.5 fF more than M so that the line's falling edge is
* slower than its rising one by about as much as the transistor line's (benches/behav/
* tap_paths.sp, band 1, 0.575 V, TAP0 to TAP8 rising / falling: transistor 2437.5 / 2456.3 ps,
* this view with the other views 2459.9 / 2474.1 ps; with equal loads the view's line was
* symmetric).
* Band bit k adds CBk on each node through a switch: 0.84 x the bank's cap_cmim value
* (1.5 fF/um2 x area).
* Gate loads: VCTRL 61 fF, VBP 203 fF (AC at the operating point of the transistor stage, IN low).
* Fitted to the transistor stage (benches/behav/chain_stage.sp, chain of four, VBP 0.273 V,
* tt, 27 C; schematic; stage delay rising/falling averaged, ps):
*   band 1, VCTRL 0.5 / 0.6 / 0.7 V: transistor 425 / 285 / 239, this view 413 / 287 / 241
*   band 15, VCTRL 0.5 / 0.6 / 0.7 V: transistor 978 / 651 / 541, this view 1024 / 662 / 523
*   half delays, band 1, 0.6 V: falling M 152 / rising OUT 133 (view 158 / 129)
*   stage rising / falling, band 1, 0.6 V: transistor 284.5 / 286.1, this view 286.9 / 286.3
* A transistor tap_buf on a node of this view switches about 36 ps (rising) and 27 ps (falling)
* sooner than on a node of the transistor stage: the view's node edges are sharper at mid-rail.
* These fits are against the stage with two dummy inverters on M. The stage with the third,
* half-size dummy on M (the later block) is about 1 % slower and equal on both edges (same bench,
* band 1, VCTRL 0.55 / 0.6 / 0.65 V: 341.5 / 288.9 / 259.3 ps); this view was not refit to it.
.subckt dl_stage IN OUT VCTRL VBP B0 B1 B2 B3 VDD VSS
.param ip=300u wp=0.1 dvp=0.3 wn=0.1 dvn=0.1 vs=0.1
.func idn(vc) {1u*pwl(vc, 0.3,7.86, 0.35,17.67, 0.4,33.28, 0.45,55.47, 0.5,84.62, 0.55,120.6,
+ 0.6,162.8, 0.65,208.5, 0.7,252.9, 0.75,291.4, 0.8,323.1, 0.85,349.0, 0.9,370.4, 1.2,446.5)}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func inv(gp, gn, vx, vdd, vc) {ip*0.5*(1+tanh((vdd/2-dvp-gp)/wp))*kup(vx,vdd,vs)
+ - idn(vc)*0.5*(1+tanh((gn-vdd/2-dvn)/wn))*kdn(vx,vs)}
* input and bias loads of the transistor block (gate capacitance)
CIN IN VSS 8f
CVC VCTRL VSS 61f
CVB VBP VSS 203f
* first half: IN -> M
RP1 IN P1 10k
CP1 P1 VSS 4f
RN1 IN N1 20k
CN1 N1 VSS 4f
BM VSS M I = inv(V(P1,VSS), V(N1,VSS), V(M,VSS), V(VDD,VSS), V(VCTRL,VSS))
CM M VSS 14.25f
* second half: M -> OUT
RP2 M P2 10k
CP2 P2 VSS 4f
RN2 M N2 20k
CN2 N2 VSS 4f
BO VSS OUT I = inv(V(P2,VSS), V(N2,VSS), V(OUT,VSS), V(VDD,VSS), V(VCTRL,VSS))
COUT OUT VSS 1.15f
* band bank: bit k adds CBk on M and on OUT through a switch closed while Bk is high
CM0 M KM0 3.226f
CM1 M KM1 6.453f
CM2 M KM2 12.902f
CM3 M KM3 25.799f
CO0 OUT KO0 3.226f
CO1 OUT KO1 6.453f
CO2 OUT KO2 12.902f
CO3 OUT KO3 25.799f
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
