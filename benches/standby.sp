* moltap standby: the whole transistor deck locks from its preset, enters pin standby, stops its clock for 10 us
* benches/moltap_bench.py sets the .param line and writes band_bits.inc, band_ports.inc and standby_clock.inc
* (the reference clock's PWL points, one pair a line) next to the deck. The clock's points come every few
* picoseconds while it runs, which holds the time step there, and end where it stops; the step then grows
* to tmax. VCTRL's droop is read from tq to tq + 10 us, with the amplifiers in the circuit's own standby state.
.include $ROOT/spice/moltap.spice
.param bcode=0 psel=1 trel=10n tstby=60n tq=80n tstop=10.1u tmax=50n
VDD VDD 0 {vdd}

* reference clock with 60 ps edges through 50 ohm
VCK CKS 0 PWL(
.include standby_clock.inc
+ )
RCK CKS CLK_IN 50

* control inputs through 1 kohm
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VSB SBS 0 PWL(0 0 {tstby} 0 {tstby+60p} {vdd})
RSTB SBS STBY 1k
VLE LES 0 {vdd}
RLE LES LINE_EN 1k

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

* Gear: the 10 us with large steps on a stopped circuit. 1 Tohm from every node to ground lets the operating
* point converge (the band bank's off plates float at DC) and draws under 1 pA from VCTRL, a thousandth of
* its leakage
.option method=gear rshunt=1e12
.tran 10p {tstop} 0 {tmax}
.control
set numdgt=12
run
wrdata standby.txt v(xdut.tap0) v(tap8) v(vctrl) v(xdut.va) v(xdut.vb) v(clk_in) v(stby) v(pre) v(xdut.prev) v(xdut.launch)
.endc
.end
