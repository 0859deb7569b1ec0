v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet: lock detector, four kit flip-flops (sg13g2_dfrbp_1) that sample TAP4, TAP7, TAP8 and TAP9 on CK.
CK is TAP0 through two kit inverters (moltap's XLDCK1 and XLDCK2), whose delay tracks the flops' setup time over process, supply and
temperature, so that each flop decides where its tap's edge meets TAP0's edge, as the range check needs at ss and 2.5 ns.
The line is launched on alternate phases, so each tap toggles once per period Tp; at lock (eight stages delay Tp) TAPn lags TAP0 by n Tp/8,
and TAP0's rising edge should find TAP4 and TAP7 low and TAP9 high, with TAP8 switching at that moment.
RST_N low clears all four. The Q_N outputs (D4N..D9N) are left open.
Ports (in order): CK sampling clock, TAP4 TAP7 TAP8 TAP9 sampled taps, RST_N reset (low active), D4 D7 D8 D9 samples, VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=CK}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=TAP4}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=TAP7}
C {ipin.sym} -700 -330 0 0 {name=p4 lab=TAP8}
C {ipin.sym} -700 -290 0 0 {name=p5 lab=TAP9}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=RST_N}
C {opin.sym} -500 -210 0 0 {name=p7 lab=D4}
C {opin.sym} -500 -170 0 0 {name=p8 lab=D7}
C {opin.sym} -500 -130 0 0 {name=p9 lab=D8}
C {opin.sym} -500 -90 0 0 {name=p10 lab=D9}
C {iopin.sym} -500 -50 0 0 {name=p11 lab=VDD}
C {iopin.sym} -500 -10 0 0 {name=p12 lab=VSS}
T {tap samplers (kit cells: VDD and VSS are the instance's VDD= and VSS= attributes)} 80 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=XF4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 -20 0 0 {name=lF4c lab=CK}
C {lab_pin.sym} 110 0 0 0 {name=lF4d lab=TAP4}
C {lab_pin.sym} 110 20 0 0 {name=lF4r lab=RST_N}
C {lab_pin.sym} 290 -20 0 1 {name=lF4q lab=D4}
C {lab_pin.sym} 290 0 0 1 {name=lF4qn lab=D4N}
T {kit D flip-flop with reset, drive 1: samples TAP4 (half a period after TAP0) on CK's rising edge.
A kit cell, so no size is chosen here; the smallest drive keeps the load on the taps small} 400 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 200 0 0 {name=XF7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 180 0 0 {name=lF7c lab=CK}
C {lab_pin.sym} 110 200 0 0 {name=lF7d lab=TAP7}
C {lab_pin.sym} 110 220 0 0 {name=lF7r lab=RST_N}
C {lab_pin.sym} 290 180 0 1 {name=lF7q lab=D7}
C {lab_pin.sym} 290 200 0 1 {name=lF7qn lab=D7N}
T {as XF4, for TAP7 (one tap short of a period): the early side of the lock point} 400 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 400 0 0 {name=XF8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 380 0 0 {name=lF8c lab=CK}
C {lab_pin.sym} 110 400 0 0 {name=lF8d lab=TAP8}
C {lab_pin.sym} 110 420 0 0 {name=lF8r lab=RST_N}
C {lab_pin.sym} 290 380 0 1 {name=lF8q lab=D8}
C {lab_pin.sym} 290 400 0 1 {name=lF8qn lab=D8N}
T {as XF4, for TAP8 (one period): the lock point itself} 400 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 600 0 0 {name=XF9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 580 0 0 {name=lF9c lab=CK}
C {lab_pin.sym} 110 600 0 0 {name=lF9d lab=TAP9}
C {lab_pin.sym} 110 620 0 0 {name=lF9r lab=RST_N}
C {lab_pin.sym} 290 580 0 1 {name=lF9q lab=D9}
C {lab_pin.sym} 290 600 0 1 {name=lF9qn lab=D9N}
T {as XF4, for TAP9 (one tap past a period): the late side of the lock point} 400 570 0 0 0.2 0.2 {}
