* moltap loop: the whole transistor loop from the circuit's own preset, with a reference phase step and a VCTRL kick
* benches/moltap_bench.py sets the .param line and writes band_bits.inc, band_ports.inc and loop_clock.inc
* (the reference clock's PWL points, one pair a line) next to the deck. A kick time after tstop leaves the kick out.
.include $ROOT/spice/moltap.spice
.param bcode=0 psel=1 trel=10n tstop=100n tkick=80n ckick=110f vkick={vdd}
* 200 time steps a reference period at the most, as a jitter figure needs
.param tmax={1e-6/fref_mhz/200}
* VDD feeds moltap alone, but for the kick gates' bulks (junction leakage): its current is the IP's.
* A zero-volt probe in moltap's VDD pin failed the operating point at ss and 200 MHz with KLU.
VDD VDD 0 {vdd}

* reference clock with 60 ps edges through 50 ohm
VCK CKS 0 PWL(
.include loop_clock.inc
+ )
RCK CKS CLK_IN 50

* control inputs through 1 kohm
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
RLE ENS LINE_EN 1k
VZ ZS 0 0
RSTB ZS STBY 1k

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

* the kick: CK charged to vkick beforehand, joined to VCTRL by a transmission gate at tkick
VKN KNS 0 PWL(0 0 {tkick} 0 {tkick+60p} {vdd})
RKN KNS KGN 50
VKP KPS 0 PWL(0 {vdd} {tkick} {vdd} {tkick+60p} 0)
RKP KPS KGP 50
* wide, so that the charge has moved well inside the 0.3 ns after tkick at which the kick is read
XKN KN KGN VCTRL 0 sg13_lv_nmos w=8u l=0.13u ng=1
XKP KN KGP VCTRL VDD sg13_lv_pmos w=16u l=0.13u ng=1
CK KN 0 {ckick}
* CK charged to vkick through a transmission gate while the preset holds, so that it starts charged even
* where the operating point falls back to a transient start that drops the .ic
VKC KCS 0 {vkick}
VKCN KCNS 0 PWL(0 {vdd} {trel} {vdd} {trel+60p} 0)
RKCN KCNS KCGN 50
VKCP KCPS 0 PWL(0 0 {trel} 0 {trel+60p} {vdd})
RKCP KCPS KCGP 50
XKCN KCS KCGN KN 0 sg13_lv_nmos w=2u l=0.13u ng=1
XKCP KCS KCGP KN VDD sg13_lv_pmos w=4u l=0.13u ng=1

* presets: the kick capacitor, both amplifier outputs and their capacitors; VCTRL is preset by PRE
.ic v(kn)={vkick} v(xdut.va)={vdd} v(xdut.xcs.xcra.1)={vdd} v(xdut.vb)={vdd} v(xdut.xcs.xcrb.1)={vdd}

* 1 Gohm from every node to ground: the band bank's off plates float at DC, and without it the operating
* point failed every stepping method at ff and ss; on VCTRL it draws under 1 nA, 0.05 mV over the run
.option rshunt=1e9
.tran 10p {tstop} 0 {tmax}
.control
set numdgt=12
run
wrdata loop.txt v(xdut.tap0) v(tap8) v(vctrl) i(vdd) v(clk_in) v(pre) v(xdut.prev) v(kn)
.endc
.end
