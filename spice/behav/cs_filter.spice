* cs_filter, behavioural view: a model of the transistor block, never part of the IP's netlist.
* CRA, CRB: the amplifiers' own loads; SHR_A / SHR_B close a switch from VA / VB to VCTRL,
* PRE one from PREV to VCTRL. Switch current (from the first node to the second):
*   i = h(ctrl) * (v1 - v2) / Ron,   h(x) = 0.5*(1+tanh((x - VDD/2)/0.05))
* Ron = 2 kohm (the 1u/2u transmission gate near mid-rail), 1 kohm for PRE (2u/4u);
* Ron*CR = 80 ps, far inside the 2 ns share window. Capacitances are the kit's cap_cmim values
* (5u x 5u = 38.3 fF by AC at 0.6 V), CRA/CRB plus 3 fF of switch junctions; CCTRL is the
* transistor block's whole VCTRL node, 36.5u x 36.5u with the share gates and their dummies:
* 2.02 pF (AC at 0.6 V, shares off). The loop runs of the bring-up note used the block before
* CCTRL was made smaller and the dummies were added: 50u x 50u, 3.77 pF, and 3.76 pF here.
* Charge injection and clock feed-through of the switches (and the dummies that take them back)
* are not modelled.
.subckt cs_filter VA VB SHR_A SHR_B PRE PREV VCTRL VDD VSS
.func h(x, vdd) {0.5*(1+tanh((x-vdd/2)/0.05))}
CRA VA VSS 41.3f
CRB VB VSS 41.3f
CCTRL VCTRL VSS 2.02p
BSA VA VCTRL I = h(V(SHR_A,VSS),V(VDD,VSS))*V(VA,VCTRL)/2k
BSB VB VCTRL I = h(V(SHR_B,VSS),V(VDD,VSS))*V(VB,VCTRL)/2k
BP PREV VCTRL I = h(V(PRE,VSS),V(VDD,VSS))*V(PREV,VCTRL)/1k
CSA SHR_A VSS 4.1f
CSB SHR_B VSS 4.1f
CPRE PRE VSS 4.1f
.ends cs_filter
