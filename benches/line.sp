* moltap line bench: the delay line open loop, with the dividers and launch, every block loaded by its next stage
* Figures (the moltap architecture, 'Benches and figures', line): tp_lo_ns, tp_hi_ns, overlap_min_pct (per band,
* line delay at VREFH and VREFL, nominal runs only), spacing_err_pct and phase_skew_ps (at Tp = 1/fref with VCTRL
* searched so that the line delay equals Tp; in every run, mismatch samples included). The control section prints
* the raw band table and writes the waveforms of the final run; benches/line_post.py turns them into figures.
.include $ROOT/spice/dl_line.spice
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz} vc=0.65 bcode=0 ck_on=1 la_on=0
VDD VDD 0 {vdd}
* reference clock: 60 ps edges through a 50 ohm source
VCK CKS 0 PULSE(0 {vdd*ck_on} 0.6n 60p 60p {tp/2-60p} {tp})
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
* the band table uses the line alone (the chain above stands still, clock off): a pulse through a
* 50 ohm source and two kit inverters into the same dl_line, its own bias, TAP0 and TAP8 loaded as above
VLA LAS 0 PULSE(0 {vdd*la_on} 0.2n 60p 60p {tp-60p} 100n)
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2
VVC2 VCS2 0 {vc}
RVC2 VCS2 VC2 100
XB2 ENS VBP2 IAMP2 VH2 VL2 VS2 PV2 VDD 0 bias
RIA2 IAMP2 0 1meg
XSL LAI ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 ST8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC2 VBP2 B0 B1 B2 B3 VDD 0 dl_line
XS0A S0A ST0 VDD 0 sg13g2_inv_1
XS0B S0B ST0 VDD 0 sg13g2_inv_1
XS0C S0C ST0 VDD 0 sg13g2_inv_1
XS0D S0D ST0 VDD 0 sg13g2_inv_1
XS8A S8A ST8 VDD 0 sg13g2_inv_1
XS8B S8B ST8 VDD 0 sg13g2_inv_1
XS8C S8C ST8 VDD 0 sg13g2_inv_1
XS8D S8D ST8 VDD 0 sg13g2_inv_1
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
let tsv = 1.2e-9 + 3*tpv + 1.5e-9
let vhv = v(xdut.vrefh)
let vlv = v(xdut.vrefl)
let vsv = v(xdut.vstar)
set tp = $&tpv
set tstop = $&tsv
set vh = $&vhv
set vl = $&vlv
set vs = $&vsv
set nominal = 0
if dmis < 1e-9
  set nominal = 1
end
echo "window: vrefl $vl vstar $vs vrefh $vh nominal $nominal tp $tp"
* ---- line alone: the chain's clock off, the pulse on
alterparam ck_on = 0
alterparam la_on = 1
* ---- band table (nominal runs only): TAP0 to TAP8 at both window edges, rising and falling averaged
if $nominal = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tsb = 0.5e-9 + $tp + 2.0*(2.5e-9 + 0.45e-9*$b)
    set tsband = $&tsb
    alterparam bcode = $b
    alterparam vc = $vh
    reset
    tran 10p $tsband 0 20p
    meas tran t0r WHEN v(st0)=0.6 RISE=1
    meas tran t8r WHEN v(st8)=0.6 RISE=1
    meas tran t0f WHEN v(st0)=0.6 FALL=1
    meas tran t8f WHEN v(st8)=0.6 FALL=1
    let th = ((t8r-t0r)+(t8f-t0f))/2
    set thv = $&th
    alterparam vc = $vl
    reset
    tran 10p $tsband 0 20p
    meas tran t0r WHEN v(st0)=0.6 RISE=1
    meas tran t8r WHEN v(st8)=0.6 RISE=1
    meas tran t0f WHEN v(st0)=0.6 FALL=1
    meas tran t8f WHEN v(st8)=0.6 FALL=1
    let tl = ((t8r-t0r)+(t8f-t0f))/2
    echo "band $b delay_at_vrefh $thv delay_at_vrefl $&tl"
  end
end
* ---- the band that reaches Tp: the highest band whose delay at VSTAR is at most Tp (binary search, 4 runs)
set lo = 0
set hi = 15
foreach step 1 2 3 4
  let midv = floor(($lo + $hi + 1)/2)
  set mid = $&midv
  let tsb = 0.5e-9 + $tp + 2.0*(2.5e-9 + 0.45e-9*$mid)
  set tsband = $&tsb
  alterparam bcode = $mid
  alterparam vc = $vs
  reset
  tran 10p $tsband 0 20p
  meas tran t0r WHEN v(st0)=0.6 RISE=1
  meas tran t8r WHEN v(st8)=0.6 RISE=1
  meas tran t0f WHEN v(st0)=0.6 FALL=1
  meas tran t8f WHEN v(st8)=0.6 FALL=1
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
* ---- the whole chain from CLK_IN: VCTRL by secant so that the line delay equals Tp (four runs, the last at Tp)
alterparam ck_on = 1
alterparam la_on = 0
set v1 = $vs
let v2v = $vs - 0.04
set v2 = $&v2v
set t1 = 0
set t2 = 0
foreach k 0 1 2 3
  if $k = 0
    set vset = $v1
  end
  if $k = 1
    set vset = $v2
  end
  if $k > 1
    let vn = $v2 + ($tp - $t2)*($v2 - $v1)/($t2 - $t1)
    set v1 = $v2
    set t1 = $t2
    set vset = $&vn
    set v2 = $vset
  end
  alterparam vc = $vset
  reset
  tran 10p $tstop 0 20p
  meas tran t0r WHEN v(xdut.tap0)=0.6 RISE=1 TD=1.1n
  meas tran t8r WHEN v(tap8)=0.6 RISE=1 TD=1.1n
  meas tran t0f WHEN v(xdut.tap0)=0.6 FALL=1 TD=1.1n
  meas tran t8f WHEN v(tap8)=0.6 FALL=1 TD=1.1n
  let tm = ((t8r-t0r)+(t8f-t0f))/2
  echo "secant band $band vctrl $vset delay $&tm"
  if $k = 0
    set t1 = $&tm
  else
    set t2 = $&tm
  end
end
* the last run is the one nearest Tp: its waveforms go to the post-processing
wrdata line_final.txt v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b)
echo "final band $band vctrl $vset delay $t2 tp $tp"
.endc
.end
