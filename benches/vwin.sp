* moltap window comparators: trip points of HI and LO, with VCTRL swept up past VREFH and back down
* rate = 0 reads the static trips from two DC sweeps in 0.2 mV steps, each continuing from the point
* before, so each comparator keeps its state through its hysteresis. rate > 0 runs the same triangle
* as a transient ramp at rate V/s instead, which at 1 mV/us reads the same trips within 0.25 mV.
.param rate=0
.param vhs={vdd*121.24/201.24} vls={vdd*100.5/201.24}
.param low={vls-40m} high={vhs+40m}
.csparam rate={rate}
.param tturn={0.2u+(high-low)/max(rate,1)}
.param tend={tturn+0.2u+(high-low)/max(rate,1)}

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

* nominal ladder: bias's window ladder with mismatch off, the reference of every trip
XRN1 VDD NH 0 rppd w=4e-6 l=80e-6 b=0 mm_ok=0
XRN2A NH NQ 0 rppd w=4e-6 l=5.12e-6 b=0 mm_ok=0
XRN2B NQ NS 0 rppd w=4e-6 l=5.12e-6 b=0 mm_ok=0
XRN3 NS NL 0 rppd w=4e-6 l=10.5e-6 b=0 mm_ok=0
XRN4 NL NF 0 rppd w=4e-6 l=100e-6 b=0 mm_ok=0
XNEN NF EN 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 mm_ok=0

* VCTRL = VUP - VDN through 10 kohm onto 2.4 pF, the control capacitor with the starve gates.
* The up sweep moves VUP from low to high; the down sweep then moves VDN from 0 to high - low.
* The transient ramp runs VUP from low up to high and back.
VUP VA 0 DC {high} PWL(0 {low} 0.2u {low} {tturn} {high} {tturn+0.2u} {high} {tend} {low})
VDN VA VCS 0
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
VT_LOW T_LOW 0 {low}
VT_HIGH T_HIGH 0 {high}
VT_SPAN T_SPAN 0 {high-low}
VT_RATE T_RATE 0 {rate}
VT_TURN T_TURN 0 {tturn}
VT_TEND T_TEND 0 {tend}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
* Gear for the ramp: trapezoidal steps ring on HI once a flag has switched, and 20 ns steps carry
* the flags' regeneration, which 50 ns steps could not
option method=gear
op
* keep the schedule in variables, which outlive the operating point's plot
set low = $&v(t_low)
set high = $&v(t_high)
set span = $&v(t_span)
set tend = $&v(t_tend)
save v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
if rate > 0
  echo "vwin ramp: vdd $&v(t_vdd) rate $&v(t_rate) tturn $&v(t_turn) tend $tend"
  tran 1n $tend 0 20n
  wrdata vwin_ramp.txt v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
else
  echo "vwin sweep: vdd $&v(t_vdd) low $low high $high"
  dc VUP $low $high 0.2m
  wrdata vwin_up.txt v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
  dc VDN 0 $span 0.2m
  wrdata vwin_down.txt v(vctrl) v(hi) v(lo) v(vrefh) v(vrefl) v(nh) v(nl)
end
.endc
.end
