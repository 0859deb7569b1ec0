* moltap line bench: the delay line open loop, with the dividers and launch, every block loaded by its next stage
* Figures (the moltap architecture, 'Benches and figures', line): tp_lo_ns, tp_hi_ns, overlap_min_pct (per band,
* line delay TAP0 -> TAP8 of the first launched edge at VREFH and VREFL, nominal runs only),
* spacing_err_pct and phase_skew_ps (at Tp = 1/fref with VCTRL searched so that the line delay equals Tp; in
* every run, mismatch samples included). Reset leaves the line static, so the first launched edge is known from the
* operating point; a run that only needs that edge stops as TAP8 passes it. The control section prints the raw band table
* and writes the waveforms of the final run; benches/line_post.py turns them into figures.
.include $ROOT/spice/dl_line.spice
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz} vc=0.65 bcode=0
VDD VDD 0 {vdd}
* reference clock: 60 ps edges through a 50 ohm source
VCK CKS 0 PULSE(0 {vdd} 0.6n 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50
* control inputs through 1 kohm source resistances; sharing and preset off: the loop is open
VRST RS 0 PWL(0 0 1n 0 1.05n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VSTB STS 0 0
RSTB STS STBY 1k
VSH SHS 0 0
RSH SHS SHARE_EN 1k
VPRE PRS 0 0
RPRE PRS PRE 1k
VB0 B0S 0 {vdd*(bcode-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*floor(bcode/8)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
* VCTRL held by the bench through 100 ohm (open loop)
VVC VCS 0 {vc}
RVC VCS VCTRL 100
XDUT CLK_IN RST_N EN STBY SHARE_EN PRE B0 B1 B2 B3 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
* the controller's next stage: four flip-flop clock inputs on every tap
XL1A L1A TAP1 VDD 0 sg13g2_inv_1
XL1B L1B TAP1 VDD 0 sg13g2_inv_1
XL1C L1C TAP1 VDD 0 sg13g2_inv_1
XL1D L1D TAP1 VDD 0 sg13g2_inv_1
XL2A L2A TAP2 VDD 0 sg13g2_inv_1
XL2B L2B TAP2 VDD 0 sg13g2_inv_1
XL2C L2C TAP2 VDD 0 sg13g2_inv_1
XL2D L2D TAP2 VDD 0 sg13g2_inv_1
XL3A L3A TAP3 VDD 0 sg13g2_inv_1
XL3B L3B TAP3 VDD 0 sg13g2_inv_1
XL3C L3C TAP3 VDD 0 sg13g2_inv_1
XL3D L3D TAP3 VDD 0 sg13g2_inv_1
XL4A L4A TAP4 VDD 0 sg13g2_inv_1
XL4B L4B TAP4 VDD 0 sg13g2_inv_1
XL4C L4C TAP4 VDD 0 sg13g2_inv_1
XL4D L4D TAP4 VDD 0 sg13g2_inv_1
XL5A L5A TAP5 VDD 0 sg13g2_inv_1
XL5B L5B TAP5 VDD 0 sg13g2_inv_1
XL5C L5C TAP5 VDD 0 sg13g2_inv_1
XL5D L5D TAP5 VDD 0 sg13g2_inv_1
XL6A L6A TAP6 VDD 0 sg13g2_inv_1
XL6B L6B TAP6 VDD 0 sg13g2_inv_1
XL6C L6C TAP6 VDD 0 sg13g2_inv_1
XL6D L6D TAP6 VDD 0 sg13g2_inv_1
XL7A L7A TAP7 VDD 0 sg13g2_inv_1
XL7B L7B TAP7 VDD 0 sg13g2_inv_1
XL7C L7C TAP7 VDD 0 sg13g2_inv_1
XL7D L7D TAP7 VDD 0 sg13g2_inv_1
XL8A L8A TAP8 VDD 0 sg13g2_inv_1
XL8B L8B TAP8 VDD 0 sg13g2_inv_1
XL8C L8C TAP8 VDD 0 sg13g2_inv_1
XL8D L8D TAP8 VDD 0 sg13g2_inv_1
* a matched pair that differs only in a mismatch sample: the band table is a nominal figure
XMA VDD VDD MA 0 sg13_lv_nmos w=1u l=1u
XMB VDD VDD MB 0 sg13_lv_nmos w=1u l=1u
VMA MA 0 0
VMB MB 0 0
* the corner's reference frequency, read back as a voltage in the operating point
VFREF FREF 0 {fref_mhz}
RFREF FREF 0 1meg
.option rshunt=1e9
.control
set num_threads=1
set numdgt=12
op
* state lives in shell variables: vectors vanish when each transient makes a new plot
let dmis = abs(i(vma)-i(vmb))/abs(i(vma))
let fr = v(fref)
let tpv = 1e-6/fr
let vhv = v(xdut.vrefh)
let vlv = v(xdut.vrefl)
let vsv = v(xdut.vstar)
let t8v = v(tap8)
set tp = $&tpv
set vh = $&vhv
set vl = $&vlv
set vs = $&vsv
set nominal = 0
if dmis < 1e-9
  set nominal = 1
end
echo "window: vrefl $vl vstar $vs vrefh $vh nominal $nominal tp $tp tap8_at_reset $&t8v"
* the first launched edge: rising when reset leaves the line low, falling when it leaves it high
set edge = RISE
if t8v > 0.6
  set edge = FALL
end
* ---- band table (nominal runs only)
if $nominal = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam bcode = $b
    alterparam vc = $vh
    reset
    delete all
    if $edge = RISE
      stop when v(tap8) > 0.9
    else
      stop when v(tap8) < 0.3
    end
    tran 10p 60n 0 20p
    meas tran t0r WHEN v(xdut.tap0)=0.6 $edge=1
    meas tran t8r WHEN v(tap8)=0.6 $edge=1
    let th = t8r-t0r
    set thv = $&th
    alterparam vc = $vl
    reset
    delete all
    if $edge = RISE
      stop when v(tap8) > 0.9
    else
      stop when v(tap8) < 0.3
    end
    tran 10p 60n 0 20p
    meas tran t0r WHEN v(xdut.tap0)=0.6 $edge=1
    meas tran t8r WHEN v(tap8)=0.6 $edge=1
    let tl = t8r-t0r
    echo "band $b delay_at_vrefh $thv delay_at_vrefl $&tl"
  end
end
* ---- the band that reaches Tp: the highest band whose delay at VSTAR is at most Tp (binary search, 4 runs)
set lo = 0
set hi = 15
foreach step 1 2 3 4
  let midv = floor(($lo + $hi + 1)/2)
  set mid = $&midv
  alterparam bcode = $mid
  alterparam vc = $vs
  reset
  delete all
  if $edge = RISE
    stop when v(tap8) > 0.9
  else
    stop when v(tap8) < 0.3
  end
  tran 10p 60n 0 20p
  meas tran t0r WHEN v(xdut.tap0)=0.6 $edge=1
  meas tran t8r WHEN v(tap8)=0.6 $edge=1
  let tm = t8r-t0r
  echo "search band $mid delay_at_vstar $&tm"
  if tm > $tp
    let hv = $mid - 1
    set hi = $&hv
  else
    set lo = $mid
  end
end
set band = $lo
alterparam bcode = $band
* ---- VCTRL by secant so that the rising edge's line delay equals Tp (two runs and one step)
set v1 = $vs
let v2v = $vs - 0.04
set v2 = $&v2v
foreach k 0 1
  if $k = 0
    set vset = $v1
  else
    set vset = $v2
  end
  alterparam vc = $vset
  reset
  delete all
  if $edge = RISE
    stop when v(tap8) > 0.9
  else
    stop when v(tap8) < 0.3
  end
  tran 10p 60n 0 20p
  meas tran t0r WHEN v(xdut.tap0)=0.6 $edge=1
  meas tran t8r WHEN v(tap8)=0.6 $edge=1
  let tm = t8r-t0r
  echo "secant band $band vctrl $vset delay $&tm"
  if $k = 0
    set t1 = $&tm
  else
    set t2 = $&tm
  end
end
let vn = $v2 + ($tp - $t2)*($v2 - $v1)/($t2 - $t1)
if vn > 1.1
  let vn = 1.1
end
if vn < 0.4
  let vn = 0.4
end
set vset = $&vn
* the final run, at Tp: both edges, waveforms to the post-processing
alterparam vc = $vset
reset
delete all
let tfin = 1.2e-9 + 4*$tp + 1e-9
set tf = $&tfin
tran 10p $tf 0 20p
meas tran t0r WHEN v(xdut.tap0)=0.6 $edge=1
meas tran t8r WHEN v(tap8)=0.6 $edge=1
let tm = t8r-t0r
wrdata line_final.txt v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b)
echo "final band $band vctrl $vset delay $&tm tp $tp"
.endc
.end
