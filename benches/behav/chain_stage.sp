* moltap dl_stage fit bench: a chain of four stages (the second and third measured), each node
* loaded as in dl_line (next stage, two tap_buf, 2 fF of wire), VBP at the bias block's operating
* point, tt, 27 C. Prints per-stage rise and fall delays, the two half delays of stage 3 and the
* tap_buf delay on node 3, against VCTRL for bands 0, 1 and 15.
* Run in a folder built by `swap.sh -n` (it holds leaves.sp and hdr_tt.sp): copy this deck there
* and run `ngspice -b chain_stage.sp`. With dl_stage and tap_buf as transistor blocks it gives the
* figures the behavioural views were fitted to; with the views, their own.
.include hdr_tt.sp
.include leaves.sp
.param vc=0.7 bc=0
.option rshunt=1e12
VDD VDD 0 {vdd}
VC VCTRL 0 {vc}
VB VBP 0 0.273
Vb0 B0 0 {vdd*(bc-2*floor(bc/2))}
Vb1 B1 0 {vdd*(floor(bc/2)-2*floor(bc/4))}
Vb2 B2 0 {vdd*(floor(bc/4)-2*floor(bc/8))}
Vb3 B3 0 {vdd*floor(bc/8)}
VIN IN0 0 PULSE(0 {vdd} 0.5n 60p 60p 2.94n 6n)
Rs IN0 INR 100
XD1 INR INB VDD 0 tap_buf
X1 INB n1 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
X2 n1 n2 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
X3 n2 n3 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
X4 n3 n4 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XT1 n1 t1 VDD 0 tap_buf
XT1b n1 t1b VDD 0 tap_buf
XT2 n2 t2 VDD 0 tap_buf
XT2b n2 t2b VDD 0 tap_buf
XT3 n3 t3 VDD 0 tap_buf
XT3b n3 t3b VDD 0 tap_buf
XT4 n4 t4 VDD 0 tap_buf
XT4b n4 t4b VDD 0 tap_buf
C1 n1 0 2f
C2 n2 0 2f
C3 n3 0 2f
C4 n4 0 2f
.control
foreach b 0 1 15
alterparam bc=$b
foreach v 0.5 0.55 0.6 0.62 0.65 0.7 0.8
alterparam vc=$v
reset
tran 5p 14n
meas tran dr TRIG v(n2) VAL=0.6 RISE=2 TARG v(n3) VAL=0.6 RISE=2
meas tran df TRIG v(n2) VAL=0.6 FALL=2 TARG v(n3) VAL=0.6 FALL=2
meas tran hmf TRIG v(n2) VAL=0.6 RISE=2 TARG v(x3.m) VAL=0.6 FALL=2
meas tran hor TRIG v(x3.m) VAL=0.6 FALL=2 TARG v(n3) VAL=0.6 RISE=2
meas tran tbr TRIG v(n3) VAL=0.6 RISE=2 TARG v(t3) VAL=0.6 RISE=2
meas tran tbf TRIG v(n3) VAL=0.6 FALL=2 TARG v(t3) VAL=0.6 FALL=2
echo "RES band $b vctrl $v stage_rise $&dr stage_fall $&df half_m_fall $&hmf half_out_rise $&hor tapbuf_rise $&tbr tapbuf_fall $&tbf"
end
end
.endc
.end
