* moltap line curve: the line alone at one band, delay TAP0 -> TAP8 at a list of VCTRL points
* benches/moltap_bench.py sets the .param line and writes band_bits.inc, band_ports.inc and curve_points.inc
* (the quoted lists vcs and stops: VCTRL and stop time of each point) next to the deck.
.include $ROOT/spice/dl_line.spice
.param tp={1e-6/fref_mhz} bcode=0 vc=0.65
VDD VDD 0 {vdd}

* launch: 60 ps edges through 50 ohm and two kit inverters, one launch every 2 Tp
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2

* bias and VCTRL through 100 ohm
VEN ENS 0 {vdd}
VVC VCS 0 {vc}
RVC VCS VC 100
* preset select at VSTAR
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
XB ENS PRESEL0 PRESEL1 VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg

XSL LAI ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 ST8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC VBP
.include band_ports.inc
+ VDD 0 dl_line

* TAP0 and TAP8 loads: four flip-flop clock inputs each
XS0A S0A ST0 VDD 0 sg13g2_inv_1
XS0B S0B ST0 VDD 0 sg13g2_inv_1
XS0C S0C ST0 VDD 0 sg13g2_inv_1
XS0D S0D ST0 VDD 0 sg13g2_inv_1
XS8A S8A ST8 VDD 0 sg13g2_inv_1
XS8B S8B ST8 VDD 0 sg13g2_inv_1
XS8C S8C ST8 VDD 0 sg13g2_inv_1
XS8D S8D ST8 VDD 0 sg13g2_inv_1
.option rshunt=1e9
.include band_bits.inc

* A TAP8 measure that fails keeps its -1 and gives a negative delay, which the command reads as no edge
* by the stop time. Vectors vanish with each new plot, so the point count lives in a shell variable.
.control
set numdgt=12
.include curve_points.inc
set k = 0
repeat $#vcs
  let next = $k + 1
  set k = "$&next"
  alter vvc dc=$vcs[$k]
  tran 10p $stops[$k] 0 20p
  let t8r = -1
  let t8f = -1
  meas tran t0r WHEN v(st0)=0.6 RISE=2
  meas tran t8r WHEN v(st8)=0.6 RISE=2
  meas tran t0f WHEN v(st0)=0.6 FALL=2
  meas tran t8f WHEN v(st8)=0.6 FALL=2
  let dr = t8r - t0r
  let df = t8f - t0f
  let tend = time[length(time)-1]
  echo "point $k $&dr $&df $&tend"
  destroy all
end
.endc
.end
