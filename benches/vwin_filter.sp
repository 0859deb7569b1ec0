* moltap window comparator HI under the A/B alternation, and after a drift past VREFH
* VCTRL crosses VREFH slowly twice, the second time with a 100 MHz alternation coupled onto it (the
* A/B alternation at 200 MHz). It then holds below the window with the alternation on, and last
* drifts up past VREFH at 120 mV/us. LO is the same comparator with its inputs swapped.
.param vhs={vdd*121.24/201.24}
.param win=6m far=30m slow=1e4 drift=1.2e5 fab=100meg
.param t1=0.3u
.param t2={t1+2*win/slow}
.param t3={t2+0.2u}
.param t4={t3+0.3u}
.param t5={t4+0.2u}
.param t6={t5+0.5u}
.param t7={t6+2*win/slow}
.param t8={t7+0.2u}
.param t9={t8+0.3u}
.param t10={t9+0.3u}
.param t11={t10+2*far/drift}
.param tend={t11+0.3u}

VDD VDD 0 {vdd}

* bias enabled, preset select at VSTAR, its other outputs on their wires
VEN ENS 0 {vdd}
REN ENS EN 1k
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
* the amplifiers' code divider in bias at code 0: this deck does not use IAMP
RBC ZS BC 1k
XB EN PRESEL0 PRESEL1 BC BC BC BC VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
CW_VBP VBP 0 10f
CW_IAMP IAMP 0 10f
CW_PREV PREV 0 5f
CW_VREFH VREFH 0 5f
CW_VREFL VREFL 0 5f

* VCTRL through 10 kohm onto 2.4 pF: up through VREFH, back below, up again with the alternation,
* a hold below the window, then the drift
VUP VCS 0 PWL(0 {vhs-far} {t1} {vhs-win} {t2} {vhs+win} {t3} {vhs+far} {t4} {vhs-far} {t5} {vhs-win}
+ {t6} {vhs-win} {t7} {vhs+win} {t8} {vhs+far} {t9} {vhs-far} {t10} {vhs-far} {t11} {vhs+far} {tend} {vhs+far})
RVC VCS VCTRL 10k
CVC VCTRL 0 2.4p

* the alternation: a 100 MHz square from t5 to t7 coupled through 12 fF, about 6 mV on VCTRL
VAB ABS 0 PULSE(0 {vdd} {t5} 50p 50p {0.5/fab-50p} {1/fab} {(t7-t5)*fab})
RAB ABS AB 50
CAB AB VCTRL 12f

XW VCTRL VREFH VREFL HI LO VDD 0 vwin

* HI and LO run to the logic's synchroniser inputs, an inv_1 each on its own supply
VDDL VDDL 0 {vdd}
XLH HIN HI VDDL 0 sg13g2_inv_1
XLL LON LO VDDL 0 sg13g2_inv_1
CW_HI HI 0 10f
CW_LO LO 0 10f

* schedule read back as voltages in the operating point
VT_VDD T_VDD 0 {vdd}
VT_T5 T_T5 0 {t5}
VT_T6 T_T6 0 {t6}
VT_T10 T_T10 0 {t10}
VT_TEND T_TEND 0 {tend}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
* Gear, as in the window bench: trapezoidal steps ring on HI once it has switched
option method=gear
op
set tend = $&v(t_tend)
echo "vwin_filter schedule: vdd $&v(t_vdd) hold $&v(t_t5) alternate $&v(t_t6) drift $&v(t_t10) tend $tend"
save v(vctrl) v(xw.vf) v(hi) v(vrefh)
* 2 ns steps at most: five a period of the alternation, besides its edges
tran 10p $tend 0 2n
wrdata vwin_filter.txt v(vctrl) v(xw.vf) v(hi) v(vrefh)
.endc
.end
