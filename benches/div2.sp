* moltap div2 bench: both dividers as at the top, reset with the clock running, then two clock stops
.param tp={1e-6/fref_mhz}
.param tstop_len=10u

* schedule: RST_N releases (trel) and second assertion (tast2), stop starts (tstop), restarts (tres)
.param t0=0.6n
.param trel1={t0+8.25*tp}
.param tast2={t0+16.6*tp}
.param trel2={t0+26.1*tp}
.param nseg1=37
.param tstop1={t0+(nseg1-0.5)*tp}
.param tres1={t0+nseg1*tp+tstop_len}
.param nseg2=16
.param tstop2={tres1+nseg2*tp}
.param tfall2={tstop2+tp/2+tstop_len}
.param tres2={tfall2+tp/2}
.param nseg3=16
.param tend={tres2+(nseg3+2)*tp}

VDD VDD 0 {vdd}

* CLK_IN: 60 ps edges through 50 ohm; held low in the first stop, high in the second
VCK1 CK1 0 PULSE(0 {vdd} {t0} 60p 60p {tp/2-60p} {tp} {nseg1})
VCK2 CK2 CK1 PULSE(0 {vdd} {tres1} 60p 60p {tp/2-60p} {tp} {nseg2})
VCK3 CK3 CK2 PWL(0 0 {tstop2} 0 {tstop2+60p} {vdd} {tfall2} {vdd} {tfall2+60p} 0)
VCK4 CK4 CK3 PULSE(0 {vdd} {tres2} 60p 60p {tp/2-60p} {tp} {nseg3})
RCK CK4 CLK_IN 50

* RST_N: low at start, released, asserted again mid-cycle, released; 100 ps edges through 1 kohm
VRST RS 0 PWL(0 0 {trel1} 0 {trel1+100p} {vdd} {tast2} {vdd} {tast2+100p} 0 {trel2} 0 {trel2+100p} {vdd})
RRST RS RST_N 1k

* dividers as at the top
XREF CLK_IN CLK VDD 0 ref_buf
XDIV CLK RST_N Q QB VDD 0 div2
XDIVL Q RST_N CLK_LOGIC CLK_LOGICB VDD 0 div2

* next stage of Q and QB: phase_gen, idle
VSTB STS 0 0
RSTB STS STBY 1k
VLE LES 0 {vdd}
RLE LES LINE_EN 1k
VSH SHS 0 0
RSH SHS SHARE_EN 1k
RRA RA 0 10k
RRB RB 0 10k
XPG CLK Q QB STBY LINE_EN SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD 0 phase_gen

* next stage of CLK_LOGIC: the logic's clock pins, four kit flip-flops
XLF1 LF1 LF1N CLK_LOGIC LF1N RST_N VDD 0 sg13g2_dfrbp_1
XLF2 LF2 LF2N CLK_LOGIC LF2N RST_N VDD 0 sg13g2_dfrbp_1
XLF3 LF3 LF3N CLK_LOGIC LF3N RST_N VDD 0 sg13g2_dfrbp_1
XLF4 LF4 LF4N CLK_LOGIC LF4N RST_N VDD 0 sg13g2_dfrbp_1

* wire loads: CLK, Q and QB as at the top; CLK_LOGIC runs to the logic
CW_CLK CLK 0 8f
CW_Q Q 0 4f
CW_QB QB 0 4f
CW_CLK_LOGIC CLK_LOGIC 0 10f

* schedule read back as voltages in the operating point
VT_VDD T_VDD 0 {vdd}
VT_TP T_TP 0 {tp}
VT_TREL1 T_TREL1 0 {trel1}
VT_TAST2 T_TAST2 0 {tast2}
VT_TREL2 T_TREL2 0 {trel2}
VT_TSTOP1 T_TSTOP1 0 {tstop1}
VT_TSTOP2 T_TSTOP2 0 {tstop2}
VT_TEND T_TEND 0 {tend}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
op
let tendv = v(t_tend)
echo "div2 schedule: vdd $&v(t_vdd) tp $&v(t_tp) trel1 $&v(t_trel1) tast2 $&v(t_tast2) trel2 $&v(t_trel2) tstop1 $&v(t_tstop1) tstop2 $&v(t_tstop2) tend $&tendv"
save v(clk) v(rst_n) v(q) v(qb) v(xdiv.qn) v(clk_logic) v(clk_logicb) v(xdivl.qn)
* steps of at most 2 ns keep each 10 us stop near 5000 points; the edges still get short steps from
* the sources' breakpoints and the truncation error
tran 5p $&tendv 0 2n
wrdata div2_waves.txt v(clk) v(rst_n) v(q) v(qb) v(xdiv.qn) v(clk_logic) v(clk_logicb) v(xdivl.qn)
.endc
.end
