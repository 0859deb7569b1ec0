* pd_amp, behavioural view: a model of the transistor block, never part of the IP's netlist.
* NOR-gate sampling amplifier. IN acts through an RC of 78 ps (13 kohm, 6 fF; node G): the
* transistor's output first kicks up through its gate-drain capacitances and starts to ramp
* only after IN is well up. Current into OUT:
*   i = Iu*(1-h(G))*(1-h(EN_N))*kup(v(OUT), 0.3 V)                    pull-up while IN is low
*     - Ia*h(G)*t(TRK)*(1-h(EN_N))*kdn(v(OUT), 0.1 V)                   ramp down while IN, TRK high
*     - Ie*h(EN_N)*kdn(v(OUT), 0.1 V)                                   disabled: held low
* Knees: kup(v) = 1-exp((v-VDD)/v0) below VDD, (VDD-v)/v0 above it; kdn(v) = 1-exp(-v/v0) above 0,
* v/v0 below it (a resistor past the rail). Unlike tanh they have no inflection at the rail, so
* Newton's method does not cycle there and the operating point converges.
*   Ia = 282 uA * ((v(IAMP) - 0.35)/0.31)^2   (the 8u/0.26u mirror at IAMP = 0.66 V, tt; 282 uA
*        gives the transistor's ramp on CRA, 5.3 V/ns, in the sampler bench)
*   h(x) = 0.5*(1+tanh((x - VDD/2)/0.05)),  t(x) = 0.5*(1+tanh((x - 0.45)/0.05))
* So OUT falls at slope S = Ia/C once IN and TRK are high (C = COUT plus the sampling cap the
* block drives: about 5.3 V/ns on CRA, 10 V/ns on the replica load), holds while TRK is low
* (the hold switch opens near TRK = 0.45 V, as the transistor's cascode does) and is pulled to
* VDD when IN falls
* (Iu from the two series 4u pmos: 0.3 V to 0.9 V in about 130 ps on the replica load).
* Fitted to the transistor block in the sampler bench (benches/behav/sampler.sp, tt, 27 C,
* schematic; the rest transistor): IN to OUT at 0.9 V 120 ps on CRA (transistor 126 ps), 90 ps
* on the replica load (88 ps); OUT 0.9 to 0.7 V on CRA 38 ps (38 ps); held level at zero skew
* 0.596 V (0.625 V).
.subckt pd_amp IN TRK EN_N IAMP OUT VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.05))}
.func t(x) {0.5*(1+tanh((x-0.45)/0.05))}
.func ia(v) {282u*pow(max(v-0.35,0)/0.31,2)}
.func kup(vx, vdd, v0) {vx < vdd ? 1-exp((vx-vdd)/v0) : (vdd-vx)/v0}
.func kdn(vx, v0) {vx > 0 ? 1-exp(-vx/v0) : vx/v0}
CIN IN VSS 13.5f
RGI IN G 13k
CGI G VSS 6f
CTRK TRK VSS 7.7f
CEN EN_N VSS 2f
CIA IAMP VSS 27f
BOUT VSS OUT I = 300u*(1-h(V(G,VSS),V(VDD,VSS)))*(1-h(V(EN_N,VSS),V(VDD,VSS)))*kup(V(OUT,VSS),V(VDD,VSS),0.3)
+ - ia(V(IAMP,VSS))*h(V(G,VSS),V(VDD,VSS))*t(V(TRK,VSS))*(1-h(V(EN_N,VSS),V(VDD,VSS)))*kdn(V(OUT,VSS),0.1)
+ - 40u*h(V(EN_N,VSS),V(VDD,VSS))*kdn(V(OUT,VSS),0.1)
COUT OUT VSS 11f
.ends pd_amp
