* moltap block figures for the behavioural views (bring-up): operating points, DC currents, gate
* loads and pin charges of transistor blocks and kit cells that the views copy. tt, 27 C.
*   1. bias: outputs at EN high, each output's change for 1 uA forced into it, outputs at EN low
*   2. dl_stage starve stacks as drawn in the block: nmos 5u/0.5u (gate VCTRL) under the
*      2u/0.13u switch (gate VDD), pmos 16u/0.5u (gate VBP 0.273 V) over the 4u/0.13u switch
*      (gate 0); the switch's drain held at 0.6 V; nmos current against VCTRL, pmos current and
*      its change with VBP
*   3. one dl_stage: gate capacitance on VCTRL (0.6 V) and VBP (0.273 V), AC at the operating point
*   4. kit flip-flop sg13g2_dfrbp_1: charge drawn by CLK and by D for 60 ps edges, over 1.2 V
* Run in a folder built by `swap.sh -n` with bias and dl_stage as transistor blocks: copy this deck
* there and run `ngspice -b block_points.sp`.
.include hdr_tt.sp
.include leaves.sp
VDD VDD 0 {vdd}
* 1. bias
VEN EN 0 {vdd}
XB EN VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
IT1 0 VBP 0
IT2 0 IAMP 0
IT3 0 VREFH 0
IT4 0 VSTAR 0
IT5 0 VREFL 0
* 2. starve stacks
VX X 0 0.6
VC VC 0 0.6
XN1 X VDD N1 0 sg13_lv_nmos w=2u l=0.13u ng=1
XN2 N1 VC 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
VY Y 0 0.6
VBB VBB 0 0.273
XP2 P1 VBB VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1
XP1 Y 0 P1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* 3. one stage's gate loads
VSC SVC 0 DC 0.6 AC 1
VSB SVB 0 DC 0.273
VSI SIN 0 0
XS1 SIN SO1 SVC SVB 0 0 0 0 VDD 0 dl_stage
VSC2 SVC2 0 DC 0.6
VSB2 SVB2 0 DC 0.273 AC 1
XS2 SIN SO2 SVC2 SVB2 0 0 0 0 VDD 0 dl_stage
* 4. kit flip-flop pins
VFC FCK 0 PWL(0 0 1n 0 1.06n 1.2 3n 1.2 3.06n 0)
XF1 FQ1 FQN1 FCK 0 VDD VDD 0 sg13g2_dfrbp_1
VFD FD 0 PWL(0 0 1n 0 1.06n 1.2 3n 1.2 3.06n 0)
XF3 FQ3 FQN3 0 FD VDD VDD 0 sg13g2_dfrbp_1
.control
set numdgt=5
op
echo "RES bias EN high: VBP $&v(vbp) IAMP $&v(iamp) VREFH $&v(vrefh) VSTAR $&v(vstar) VREFL $&v(vrefl) PREV $&v(prev)"
echo "RES stage pmos stack at VBP 0.273 V: $&i(vy) A"
set ip0=$&i(vy)
alter VBB dc=0.283
op
let dip=(i(vy)-$ip0)/10
echo "RES stage pmos stack change for VBP 0.273 -> 0.283 V: $&dip A/mV"
alter VBB dc=0.273
set vbp0=$&v(vbp)
set ia0=$&v(iamp)
set vh0=$&v(vrefh)
set vs0=$&v(vstar)
set vl0=$&v(vrefl)
alter IT1 dc=1u
op
let r=(v(vbp)-$vbp0)/1e-6
echo "RES bias VBP ohm $&r"
alter IT1 dc=0
alter IT2 dc=1u
op
let r=(v(iamp)-$ia0)/1e-6
echo "RES bias IAMP ohm $&r"
alter IT2 dc=0
alter IT3 dc=1u
op
let r=(v(vrefh)-$vh0)/1e-6
echo "RES bias VREFH ohm $&r"
alter IT3 dc=0
alter IT4 dc=1u
op
let r=(v(vstar)-$vs0)/1e-6
echo "RES bias VSTAR ohm $&r"
alter IT4 dc=0
alter IT5 dc=1u
op
let r=(v(vrefl)-$vl0)/1e-6
echo "RES bias VREFL ohm $&r"
alter IT5 dc=0
alter VEN dc=0
op
echo "RES bias EN low: VBP $&v(vbp) IAMP $&v(iamp) VREFH $&v(vrefh) VSTAR $&v(vstar) VREFL $&v(vrefl)"
alter VEN dc={vdd}
dc VC 0.3 1.2 0.05
print -i(vx)
ac lin 1 1meg 1meg
let cvc=-imag(i(vsc))/(2*pi*1e6)
let cvb=-imag(i(vsb2))/(2*pi*1e6)
echo "RES stage gate load, IN low: VCTRL $&cvc F, VBP $&cvb F"
tran 1p 5n
meas tran qcr INTEG i(VFC) from=0.95n to=2.5n
meas tran qcf INTEG i(VFC) from=2.95n to=4.5n
meas tran qdr INTEG i(VFD) from=0.95n to=2.5n
meas tran qdf INTEG i(VFD) from=2.95n to=4.5n
let ccr=-qcr/1.2
let ccf=qcf/1.2
let cdr=-qdr/1.2
let cdf=qdf/1.2
echo "RES dfrbp CLK rise $&ccr F fall $&ccf F, D rise $&cdr F fall $&cdf F"
.endc
.end
