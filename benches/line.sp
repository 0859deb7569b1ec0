* moltap line bench: the delay line open loop, with the dividers and launch, every block loaded by its next stage
* Figures (the moltap architecture, 'Benches and figures', line): tp_lo_ns, tp_hi_ns, overlap_min_pct (per band,
* line delay TAP0 -> TAP8 at VREFH and VREFL, nominal runs only),
* spacing_err_pct and phase_skew_ps (at Tp = 1/fref with VCTRL searched so that the line delay equals Tp; in
* every run, mismatch samples included). Delays are taken on the second rising and second falling launch: a line that
* stood still delays its first edge differently. The control section prints the raw band table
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
* the fourth launch comes about 0.6 ns + 4 Tp after reset: a run ends a line delay after it
let tbv = 1.1e-9 + 4*tpv
set tp = $&tpv
set tbase = $&tbv
set vh = $&vhv
set vl = $&vlv
set vs = $&vsv
set nominal = 0
if dmis < 1e-9
  set nominal = 1
end
echo "window: vrefl $vl vstar $vs vrefh $vh nominal $nominal tp $tp"
* the line delay of a band is TAP0 -> TAP8 of the second rising and the second falling launch
* (a line that stood still delays its first edge differently), averaged over both phases
* band 0 runs end 6 ns after the fourth launch, which covers band 0 at VREFL at every corner
let tb0v = $tbase + 6e-9
set tb0 = $&tb0v
alterparam bcode = 0
* VREFH and VREFL only feed the band table, so a mismatch sample leaves them out
set t0h = 0
set t0l = 0
if $nominal = 1
alterparam vc = $vh
reset
tran 10p $tb0 0 20p
meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
meas tran t8r WHEN v(tap8)=0.6 RISE=2
meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
meas tran t8f WHEN v(tap8)=0.6 FALL=2
let td = ((t8r-t0r)+(t8f-t0f))/2
set t0h = $&td
alterparam vc = $vl
reset
tran 10p $tb0 0 20p
meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
meas tran t8r WHEN v(tap8)=0.6 RISE=2
meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
meas tran t8f WHEN v(tap8)=0.6 FALL=2
let td = ((t8r-t0r)+(t8f-t0f))/2
set t0l = $&td
end
alterparam vc = $vs
reset
tran 10p $tb0 0 20p
meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
meas tran t8r WHEN v(tap8)=0.6 RISE=2
meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
meas tran t8f WHEN v(tap8)=0.6 FALL=2
let td = ((t8r-t0r)+(t8f-t0f))/2
set t0s = $&td
echo "band 0 delays: $t0h at VREFH, $t0l at VREFL, $t0s at VSTAR"
* a run for band b ends 1.2 times band 0's delay, scaled by 1 + b/10, after the fourth launch
* ---- band table (nominal runs only)
if $nominal = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam bcode = $b
    let tsv = $tbase + 1.2*$t0h*(1 + $b/10)
    set tsh = $&tsv
    let tsv = $tbase + 1.2*$t0l*(1 + $b/10)
    set tsl = $&tsv
    alterparam vc = $vh
    reset
    tran 10p $tsh 0 20p
    meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
    meas tran t8r WHEN v(tap8)=0.6 RISE=2
    meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
    meas tran t8f WHEN v(tap8)=0.6 FALL=2
    let td = ((t8r-t0r)+(t8f-t0f))/2
    set tbh = $&td
    alterparam vc = $vl
    reset
    tran 10p $tsl 0 20p
    meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
    meas tran t8r WHEN v(tap8)=0.6 RISE=2
    meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
    meas tran t8f WHEN v(tap8)=0.6 FALL=2
    let td = ((t8r-t0r)+(t8f-t0f))/2
    set tbl = $&td
    echo "band $b delay_at_vrefh $tbh delay_at_vrefl $tbl"
  end
end
* ---- the band that reaches Tp: the highest band whose delay at VSTAR is at most Tp (binary search, 4 runs)
set lo = 0
set hi = 15
foreach step 1 2 3 4
  let midv = floor(($lo + $hi + 1)/2)
  set mid = $&midv
  let tsv = $tbase + 1.2*$t0s*(1 + $mid/10)
  alterparam bcode = $mid
  alterparam vc = $vs
  reset
  tran 10p $&tsv 0 20p
  meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
  meas tran t8r WHEN v(tap8)=0.6 RISE=2
  meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
  meas tran t8f WHEN v(tap8)=0.6 FALL=2
  let tm = ((t8r-t0r)+(t8f-t0f))/2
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
* ---- VCTRL by secant so that the line delay equals Tp (two runs and one step), then the final run
let tsv = $tbase + 2.2*$tp
set tsec = $&tsv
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
  tran 10p $tsec 0 20p
  meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
  meas tran t8r WHEN v(tap8)=0.6 RISE=2
  meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
  meas tran t8f WHEN v(tap8)=0.6 FALL=2
  let tm = ((t8r-t0r)+(t8f-t0f))/2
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
alterparam vc = $vset
reset
tran 10p $tsec 0 20p
meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=2
meas tran t8r WHEN v(tap8)=0.6 RISE=2
meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=2
meas tran t8f WHEN v(tap8)=0.6 FALL=2
let tm = ((t8r-t0r)+(t8f-t0f))/2
wrdata line_final.txt v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b)
echo "final band $band vctrl $vset delay $&tm tp $tp"
.endc
.end
