* phase_gen, behavioural view: a model of the transistor block, never part of the IP's netlist.
* h(x) = 0.5*(1+tanh((x - VDD/2)/0.03)); latches are currents into 2 fF nodes (g = 0.2 mS):
*   master: i = g*(1-h(CLK))*(d - v(m)),  slave: i = g*h(CLK)*(v(m) - v(s))   (rising-edge flop)
* Standby: SB1 <- STBY, SB2 <- SB1, SB3 <- SB2 on rising CLK (the kit flops), en = SHARE_EN and
*   not SB1 and not SB3 (share held off for two CLK cycles after a wake).
* Launch: LAUNCH <- (Q and not SB1) on rising CLK, both edges through one path: slave, RC 120 ps,
*   a 500 uA driver: about 140 ps CLK-to-LAUNCH as the transistor block.
* Hold edges: TRK_A = RA above VH, TRK_B = RB above VH, through an RC of 65 ps (10 kohm,
*   6.5 fF: the slow rise of the transistor's high-threshold HA/HB inverter) and a 0.8 mA driver,
*   x = 0.5*(1+tanh((v(R) - VH)/0.02)), VH = 0.6 V.
*   Fitted to the transistor block in the sampler bench (benches/behav/sampler.sp, tt, 27 C,
*   schematic; the rest transistor): TRK_A falls 175 ps after SP0B rises (transistor 176 ps);
*   held level at zero skew 0.619 V (0.625 V).
* Share: SHR_A = not TRK_A and not QB and en, SHR_B = not TRK_B and not Q and en: RC 50 ps and a
*   150 uA driver, about 100 ps after TRK falls.
* Drivers: i = Imax*(x*kup(v) - (1-x)*kdn(v)) for a logic level x in [0, 1], v0 = 0.15 V.
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
* Replica loads on RA/RB: 14 fF, the 1.4u x 1.4u cap_cmim and the HA/HB gates (PA1 8u, NA1
* 0.3u/0.26u), from the replica ramp (10 V/ns) in the sampler bench.
.subckt phase_gen CLK Q QB STBY SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B VDD VSS
.param vh=0.6
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.03))}
.func mst(ck, d, x, vdd) {0.2m*(1-h(ck,vdd))*(d - x)}
.func slv(ck, m, x, vdd) {0.2m*h(ck,vdd)*(m - x)}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
.func drv(x, vx, vdd, imax) {imax*(x*kup(vx,vdd,0.15) - (1-x)*kdn(vx,0.15))}
CCK CLK VSS 17.2f
CQ Q VSS 5f
CQB QB VSS 3.5f
CSTB STBY VSS 1.7f
CSEN SHARE_EN VSS 1.5f
CRA RA VSS 14f
CRB RB VSS 14f
* standby re-time and the two-cycle share hold-off
BM1 VSS M1 I = mst(V(CLK,VSS), V(VDD,VSS)*h(V(STBY,VSS),V(VDD,VSS)), V(M1,VSS), V(VDD,VSS))
BS1 VSS SB1 I = slv(V(CLK,VSS), V(M1,VSS), V(SB1,VSS), V(VDD,VSS))
BM2 VSS M2 I = mst(V(CLK,VSS), V(SB1,VSS), V(M2,VSS), V(VDD,VSS))
BS2 VSS SB2 I = slv(V(CLK,VSS), V(M2,VSS), V(SB2,VSS), V(VDD,VSS))
BM3 VSS M3 I = mst(V(CLK,VSS), V(SB2,VSS), V(M3,VSS), V(VDD,VSS))
BS3 VSS SB3 I = slv(V(CLK,VSS), V(M3,VSS), V(SB3,VSS), V(VDD,VSS))
CM1 M1 VSS 2f
CS1 SB1 VSS 2f
CM2 M2 VSS 2f
CS2 SB2 VSS 2f
CM3 M3 VSS 2f
CS3 SB3 VSS 2f
RM1 M1 VSS 1g
RS1 SB1 VSS 1g
RM2 M2 VSS 1g
RS2 SB2 VSS 1g
RM3 M3 VSS 1g
RS3 SB3 VSS 1g
* launch re-time on rising CLK
BML VSS ML I = mst(V(CLK,VSS), V(VDD,VSS)*h(V(Q,VSS),V(VDD,VSS))*(1-h(V(SB1,VSS),V(VDD,VSS))), V(ML,VSS), V(VDD,VSS))
BSL VSS SL I = slv(V(CLK,VSS), V(ML,VSS), V(SL,VSS), V(VDD,VSS))
CML ML VSS 2f
CSL SL VSS 2f
RML ML VSS 1g
RSL SL VSS 1g
RL SL LD 10k
CL LD VSS 12f
BLA VSS LAUNCH I = drv(h(V(LD,VSS),V(VDD,VSS)), V(LAUNCH,VSS), V(VDD,VSS), 500u)
CLA LAUNCH VSS 3f
* hold edges
BHA XHA VSS V = V(VDD,VSS)*0.5*(1+tanh((V(RA,VSS)-vh)/0.02))
RHA XHA HAF 10k
CHA HAF VSS 6.5f
BTA VSS TRK_A I = drv(h(V(HAF,VSS),V(VDD,VSS)), V(TRK_A,VSS), V(VDD,VSS), 0.8m)
BHB XHB VSS V = V(VDD,VSS)*0.5*(1+tanh((V(RB,VSS)-vh)/0.02))
RHB XHB HBF 10k
CHB HBF VSS 6.5f
BTB VSS TRK_B I = drv(h(V(HBF,VSS),V(VDD,VSS)), V(TRK_B,VSS), V(VDD,VSS), 0.8m)
CTA TRK_A VSS 3f
CTB TRK_B VSS 3f
* share pulses
BXA XA VSS V = V(VDD,VSS)*(1-h(V(TRK_A,VSS),V(VDD,VSS)))*(1-h(V(QB,VSS),V(VDD,VSS)))
+ *h(V(SHARE_EN,VSS),V(VDD,VSS))*(1-h(V(SB1,VSS),V(VDD,VSS)))*(1-h(V(SB3,VSS),V(VDD,VSS)))
BXB XB VSS V = V(VDD,VSS)*(1-h(V(TRK_B,VSS),V(VDD,VSS)))*(1-h(V(Q,VSS),V(VDD,VSS)))
+ *h(V(SHARE_EN,VSS),V(VDD,VSS))*(1-h(V(SB1,VSS),V(VDD,VSS)))*(1-h(V(SB3,VSS),V(VDD,VSS)))
RXA XA FA 10k
CXA FA VSS 5f
RXB XB FB 10k
CXB FB VSS 5f
BSA VSS SHR_A I = drv(h(V(FA,VSS),V(VDD,VSS)), V(SHR_A,VSS), V(VDD,VSS), 150u)
BSB VSS SHR_B I = drv(h(V(FB,VSS),V(VDD,VSS)), V(SHR_B,VSS), V(VDD,VSS), 150u)
CSA SHR_A VSS 3f
CSB SHR_B VSS 3f
.ends phase_gen
