* bias, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Each output is the transistor block's operating point (tt, 27 C, VDD 1.2 V, EN high) behind
* the block's own source resistance:
*   VBP 0.2730 V, 2.5 kohm, diode pmos 1u/0.5u on the rppd      IAMP 0.6604 V, 3 kohm, CA 152 fF
*   VREFH 0.7305 V, VSTAR 0.6510 V, VREFL 0.5716 V: the rppd ladder, 15 kohm each
*   PREV = VSTAR through the 1u x 1u rppd (300 ohm)
* EN low turns the block off as the transistor's does: VBP goes to VDD - 0.35 V, IAMP and the
* ladder rise to VDD.
.subckt bias EN VBP IAMP VREFH VREFL VSTAR PREV VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.05))}
CEN EN VSS 15f
BVBP XBP VSS V = h(V(EN,VSS),V(VDD,VSS))*0.2730 + (1-h(V(EN,VSS),V(VDD,VSS)))*(V(VDD,VSS)-0.35)
RVBP XBP VBP 2.5k
BIA XIA VSS V = h(V(EN,VSS),V(VDD,VSS))*0.6604 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RIA XIA IAMP 3k
CIA IAMP VSS 152f
BRH XRH VSS V = h(V(EN,VSS),V(VDD,VSS))*0.7305 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRH XRH VREFH 15k
BRS XRS VSS V = h(V(EN,VSS),V(VDD,VSS))*0.6510 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRS XRS VSTAR 15k
BRL XRL VSS V = h(V(EN,VSS),V(VDD,VSS))*0.5716 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRL XRL VREFL 15k
RP VSTAR PREV 300
.ends bias
