* moltap window comparators: trip points of HI and LO on a slow VCTRL ramp up and back down
* VCTRL starts below the window, rises past VREFH and returns. It moves at 10 mV/us within 25 mV of
* each place where a flag is expected to switch (sets at the references, clears 10 mV inside them),
* so that the comparators' delay and the input filter's lag cost well under a millivolt.
.param vhs={vdd*121.24/201.24} vls={vdd*100.5/201.24}
.param span=25m hyst=10m outer=60m slow=1e4 fast=1e5
.param t1=0.2u
.param t2={t1+(outer+hyst-span)/fast}
.param t3={t2+2*span/slow}
.param t4={t3+(vhs-vls-hyst)/fast}
.param t5={t4+2*span/slow}
.param t6={t5+(outer-span)/fast}
.param t7={t6+0.2u}
.param t8={t7+(outer+hyst-span)/fast}
.param t9={t8+2*span/slow}
.param t10={t9+(vhs-vls-hyst)/fast}
.param t11={t10+2*span/slow}
.param t12={t11+(outer-span)/fast}
.param tend={t12+0.2u}

VDD VDD 0 {vdd}

* bias enabled, preset select at VSTAR, its other outputs on their wires
VEN ENS 0 {vdd}
REN ENS EN 1k
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB EN PRESEL0 PRESEL1 VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
CW_VBP VBP 0 10f
CW_IAMP IAMP 0 10f
CW_PREV PREV 0 5f
CW_VREFH VREFH 0 5f
CW_VREFL VREFL 0 5f

* nominal ladder: bias's window ladder with mismatch off, the reference of every trip
XRN1 VDD NH 0 rppd w=1e-6 l=80e-6 b=0 m=1 mm_ok=0
XRN2A NH NQ 0 rppd w=1e-6 l=5.12e-6 b=0 m=1 mm_ok=0
XRN2B NQ NS 0 rppd w=1e-6 l=5.12e-6 b=0 m=1 mm_ok=0
XRN3 NS NL 0 rppd w=1e-6 l=10.5e-6 b=0 m=1 mm_ok=0
XRN4 NL NF 0 rppd w=1e-6 l=100e-6 b=0 m=1 mm_ok=0
XNEN NF EN 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 mm_ok=0

* VCTRL: a PWL ramp through 10 kohm onto 2.4 pF, the control capacitor with the starve gates
VRAMP VCS 0 PWL(0 {vls-outer} {t1} {vls-outer} {t2} {vls+hyst-span} {t3} {vls+hyst+span}
+ {t4} {vhs-span} {t5} {vhs+span} {t6} {vhs+outer} {t7} {vhs+outer} {t8} {vhs-hyst+span}
+ {t9} {vhs-hyst-span} {t10} {vls+span} {t11} {vls-span} {t12} {vls-outer} {tend} {vls-outer})
RVC VCS VCTRL 10k
CVC VCTRL 0 2.4p

XW VCTRL VREFH VREFL HI LO VDD 0 vwin

* HI and LO run to the logic's synchroniser inputs, an inv_1 each on its own supply
VDDL VDDL 0 {vdd}
XLH HIN HI VDDL 0 sg13g2_inv_1
XLL LON LO VDDL 0 sg13g2_inv_1
CW_HI HI 0 10f
CW_LO LO 0 10f

* schedule read back as voltages in the operating point
VT_VDD T_VDD 0 {vdd}
VT_TURN T_TURN 0 {t6}
VT_TEND T_TEND 0 {tend}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
* Gear: trapezoidal steps ring on HI once a flag has switched, and 20 ns steps carry the flags'
* regeneration, which 50 ns steps could not
option method=gear
op
let tendv = v(t_tend)
echo "vwin schedule: vdd $&v(t_vdd) tturn $&v(t_turn) tend $&tendv"
save v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
tran 1n $&tendv 0 20n
wrdata vwin_waves.txt v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
.endc
.end
