* moltap band table: the line alone, every band at both window edges, every tap loaded by its next stage
.include $ROOT/spice/dl_line.spice
.param tp={1e-6/fref_mhz} vc=0.65 bcode=0
VDD VDD 0 {vdd}
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2
VEN ENS 0 {vdd}
REN ENS EN 1k
XB EN VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
VVC VCS 0 {vc}
RVC VCS VC 100
VB0 B0S 0 {vdd*(bcode-2*floor(bcode/2))}
VB1 B1S 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VB2 B2S 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VB3 B3S 0 {vdd*floor(bcode/8)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
XSL LAI TAP0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 TAP8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC VBP B0 B1 B2 B3 VDD 0 dl_line
XS0A S0A TAP0 VDD 0 sg13g2_inv_1
XS0B S0B TAP0 VDD 0 sg13g2_inv_1
XS8A S8A TAP8 VDD 0 sg13g2_inv_1
XS8B S8B TAP8 VDD 0 sg13g2_inv_1
.option rshunt=1e9
.control
set num_threads=1
set numdgt=12
op
let vhv = v(vh)
let vlv = v(vl)
let vsv = v(vs)
let halfv = v(vdd)/2
set vh = $&vhv
set vl = $&vlv
set half = $&halfv
* state lives in shell variables: vectors vanish when each transient makes a new plot
* a run ends 8.5 ns plus 1.6 times the previous band's delay at that edge after t = 0
set prevh = 3e-9
set prevl = 4e-9
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam bcode = $b
  alterparam vc = $vh
  reset
  let tsv = 8.5e-9 + 1.6*$prevh
  tran 10p $&tsv 0 50p
  meas tran t0r WHEN v(tap0)=$half RISE=2
  meas tran t8r WHEN v(tap8)=$half RISE=2
  meas tran t0f WHEN v(tap0)=$half FALL=2
  meas tran t8f WHEN v(tap8)=$half FALL=2
  let td = ((t8r-t0r)+(t8f-t0f))/2
  set tbh = $&td
  set prevh = $&td
  alterparam vc = $vl
  reset
  let tsv = 8.5e-9 + 1.6*$prevl
  tran 10p $&tsv 0 50p
  meas tran t0r WHEN v(tap0)=$half RISE=2
  meas tran t8r WHEN v(tap8)=$half RISE=2
  meas tran t0f WHEN v(tap0)=$half FALL=2
  meas tran t8f WHEN v(tap8)=$half FALL=2
  let td = ((t8r-t0r)+(t8f-t0f))/2
  set tbl = $&td
  set prevl = $&td
  echo "band $b delay_at_vrefh $tbh delay_at_vrefl $tbl"
end
.endc
.end
