* moltap standby and wake: the whole transistor deck locks from its preset, enters pin standby, stops its clock for 10 us, restarts it and leaves standby
* benches/moltap_bench.py sets the .param line and writes band_bits.inc, band_ports.inc and wake_clock.inc
* (the reference clock's PWL points, one pair a line) next to the deck. The clock's points come every few
* picoseconds while it runs, before the stop and after the restart, which holds the time step there; the
* step grows to tmax in between. In pin standby the logic holds SHARE_EN and LINE_EN high and PRE low (it
* changes them only for the host's standby bit), so their sources stay put from the preset's release on.
.include $ROOT/spice/moltap.spice
.param bcode=0 psel=1 trel=10n tstby=60n twake=10.1u tstop=10.2u tmax=50n
VDD VDD 0 {vdd}

* reference clock with 60 ps edges through 50 ohm
VCK CKS 0 PWL(
.include wake_clock.inc
+ )
RCK CKS CLK_IN 50

* control inputs through 1 kohm
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VLE LES 0 {vdd}
RLE LES LINE_EN 1k

* STBY pin: asserted in lock, released on the restarted clock
VSB SBS 0 PWL(0 0 {tstby} 0 {tstby+60p} {vdd} {twake} {vdd} {twake+60p} 0)
RSTB SBS STBY 1k

* preset held while bias and the dividers settle, then released with sharing switched on
VPRE PRS 0 PWL(0 {vdd} {trel} {vdd} {trel+60p} 0)
RPRE PRS PRE 1k
VSH SHS 0 PWL(0 0 {trel} 0 {trel+60p} {vdd})
RSH SHS SHARE_EN 1k

* preset select, held for the whole run
VPS0 PS0S 0 {vdd*(psel-2*floor(psel/2))}
VPS1 PS1S 0 {vdd*floor(psel/2)}
RPS0 PS0S PRESEL0 1k
RPS1 PS1S PRESEL1 1k
.include band_bits.inc

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1
.include band_ports.inc
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

* presets: both amplifier outputs and their capacitors; VCTRL is preset by PRE
.ic v(xdut.va)={vdd} v(xdut.xcs.xcra.1)={vdd} v(xdut.vb)={vdd} v(xdut.xcs.xcrb.1)={vdd}

* Gear and a 1 Tohm shunt, as on the standby deck: the droop must not be drawn off VCTRL by the shunt
.option method=gear rshunt=1e12
.tran 10p {tstop} 0 {tmax}
.control
set numdgt=12
run
wrdata standby_wake.txt v(xdut.tap0) v(tap8) v(vctrl) v(xdut.va) v(xdut.vb) v(clk_in) v(stby) v(pre) v(xdut.prev) v(xdut.launch) v(clk_logic) v(hi) v(lo)
.endc
.end
