* bias, behavioural view: a model of the transistor block, never part of the IP's netlist.
* Each output is the transistor block's operating point (tt, 27 C, VDD 1.2 V, EN high) behind
* the block's own source resistance (its change for 1 uA forced into the output), from
* benches/behav/block_points.sp (schematic):
*   VBP 0.2730 V, 5.2 kohm, diode pmos 1u/0.5u on the rppd      IAMP 0.6604 V, 2.5 kohm, CA 152 fF
*   VREFH 0.7248 V, VSTAR 0.6610 V, VREFL 0.5972 V: the rppd ladder (80 / 10.5 / 10.5 / 100
*   squares), 12.5 / 12.9 / 13.0 kohm
*   (The loop runs of the bring-up note used the ladder before it was moved: 90 / 10.5 / 10.5 /
*   90 squares, VREFH 0.6656 V, VSTAR 0.6018 V, VREFL 0.5380 V, 13 kohm each.)
*   PREV = VSTAR through the 1u x 1u rppd (300 ohm)
* EN low turns the block off as the transistor's does: VBP goes to 1.08 V, IAMP and the
* ladder rise to VDD.
.subckt bias EN VBP IAMP VREFH VREFL VSTAR PREV VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.05))}
CEN EN VSS 15f
BVBP XBP VSS V = h(V(EN,VSS),V(VDD,VSS))*0.2730 + (1-h(V(EN,VSS),V(VDD,VSS)))*(V(VDD,VSS)-0.12)
RVBP XBP VBP 5.2k
BIA XIA VSS V = h(V(EN,VSS),V(VDD,VSS))*0.6604 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RIA XIA IAMP 2.5k
CIA IAMP VSS 152f
BRH XRH VSS V = h(V(EN,VSS),V(VDD,VSS))*0.7248 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRH XRH VREFH 12.5k
BRS XRS VSS V = h(V(EN,VSS),V(VDD,VSS))*0.6610 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRS XRS VSTAR 12.9k
BRL XRL VSS V = h(V(EN,VSS),V(VDD,VSS))*0.5972 + (1-h(V(EN,VSS),V(VDD,VSS)))*V(VDD,VSS)
RRL XRL VREFL 13.0k
RP VSTAR PREV 300
.ends bias
