* moltap line enable bench: the whole moltap with the line running, LINE_EN low for six periods, then high again
.include $ROOT/spice/moltap.spice
.param tp={1e-6/fref_mhz}

* schedule: LINE_EN falls (toff) and rises (ton) a quarter period after a reference edge, each where Q makes
* the re-timed launch wait longest; the run ends (tend)
.param t0=0.6n
.param toff={t0+6.25*tp}
.param ton={t0+12.25*tp}
.param tend={t0+24*tp}

VDD VDD 0 {vdd}

* reference clock: 60 ps edges through 50 ohm
VCK CKS 0 PULSE(0 {vdd} {t0} 60p 60p {tp/2-60p} {tp})
RCK CKS CLK_IN 50

* control inputs through 1 kohm: reset released, sharing off, VCTRL held at VSTAR by the preset, band 8
VRST RS 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST RS RST_N 1k
VEN ENS 0 {vdd}
REN ENS EN 1k
VZ ZS 0 0
RSTB ZS STBY 1k
RSH ZS SHARE_EN 1k
RPRE ENS PRE 1k
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
RB0 ZS B0 1k
RB1 ZS B1 1k
RB2 ZS B2 1k
RB3 ENS B3 1k
RB4 ZS B4 1k
RB5 ZS B5 1k

* LINE_EN: 60 ps edges through 1 kohm
VLE LES 0 PWL(0 {vdd} {toff} {vdd} {toff+60p} 0 {ton} 0 {ton+60p} {vdd})
RLE LES LINE_EN 1k

XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 B1 B2 B3 B4 B5 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap

* controller loads on TAP1..TAP8, on their own supply VDDL
.include $ROOT/benches/tap_loads.inc

* schedule read back as voltages in the operating point
VT_VDD T_VDD 0 {vdd}
VT_TP T_TP 0 {tp}
VT_TOFF T_TOFF 0 {toff}
VT_TON T_TON 0 {ton}
VT_TEND T_TEND 0 {tend}

.save v(clk_in) v(line_en) v(xdut.launch) v(xdut.tap0) v(vctrl) v(xdut.prev) v(t_vdd) v(t_tp) v(t_toff) v(t_ton) v(t_tend)
* 1 Gohm from every node to ground for the operating point, as in the loop deck
.option rshunt=1e9
.tran 5p {tend} 0 {tp/25}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
run
let s_vdd = v(t_vdd)[0]
let s_tp = v(t_tp)[0]
let s_toff = v(t_toff)[0]
let s_ton = v(t_ton)[0]
let s_tend = v(t_tend)[0]
echo "line_en schedule: vdd $&s_vdd tp $&s_tp toff $&s_toff ton $&s_ton tend $&s_tend"
wrdata line_en_waves.txt v(clk_in) v(line_en) v(xdut.launch) v(xdut.tap0) v(vctrl) v(xdut.prev)
.endc
.end
