v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_split: matched true/complement pair from one tap.
OUT = IN through two inverters; OUTB = not IN through an always-on transmission gate and one inverter.
The transmission gate puts a stage's delay into the complement path without an inversion, so OUT and OUTB
switch at about the same time; the two output inverters are the same size.
Ports (in order): IN tap input, OUT true output, OUTB complement output, VDD, VSS.} -800 -700 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -410 0 0 {name=p2 lab=OUT}
C {opin.sym} -500 -370 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -500 -330 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -290 0 0 {name=p5 lab=VSS}
T {true path: first inverter} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=A}
T {first-stage pull-up: 2 um; mainly sets OUT's falling edge, which no amplifier times} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=N1 l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lN1d lab=A}
C {lab_pin.sym} -20 180 0 0 {name=lN1g lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=lN1b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lN1s lab=VSS}
T {first-stage pull-down: 0.95 um, so that a pd_amp on OUT starts its ramp as late as one on OUTB.
OUTB's softer edge switches an amplifier later than an OUT of the same VDD/2 time, and the two phases pair
OUT and OUTB in opposite roles, so any mismatch splits V* of A and B} 150 150 0 0 0.2 0.2 {}
T {true path: output inverter} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lP2s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lP2g lab=A}
C {lab_pin.sym} 820 0 0 1 {name=lP2b lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lP2d lab=OUT}
T {output pull-up: drives OUT's load; twice N2 for equal rise and fall;
the same size as P4 so OUT and OUTB have equal drive} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lN2d lab=OUT}
C {lab_pin.sym} 780 180 0 0 {name=lN2g lab=A}
C {lab_pin.sym} 820 180 0 1 {name=lN2b lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lN2s lab=VSS}
T {output pull-down: the same size as N4} 950 150 0 0 0.2 0.2 {}
T {complement path: always-on transmission gate} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=P3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -50 0 1 {name=lP3s lab=IN}
C {lab_pin.sym} 1580 0 0 0 {name=lP3g lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=lP3b lab=VDD}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=lP3d lab=B}
T {pass pmos, gate tied to VSS (always on): passes IN to B with a delay but no inversion;
the same size as P1 so this path's first element matches the true path's} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lN3d lab=B}
C {lab_pin.sym} 1580 180 0 0 {name=lN3g lab=VDD}
C {lab_pin.sym} 1620 180 0 1 {name=lN3b lab=VSS}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lN3s lab=IN}
T {pass nmos, gate tied to VDD (always on): with P3 it passes both edges at full swing;
the same size as N1} 1750 150 0 0 0.2 0.2 {}
T {complement path: output inverter} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=P4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -50 0 1 {name=lP4s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=lP4g lab=B}
C {lab_pin.sym} 2420 0 0 1 {name=lP4b lab=VDD}
N 2420 30 2420 50 {}
C {lab_pin.sym} 2420 50 0 1 {name=lP4d lab=OUTB}
T {complement pull-up: the same size as P2 so OUTB's edges match OUT's} 2550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=N4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 130 2420 150 {}
C {lab_pin.sym} 2420 130 0 1 {name=lN4d lab=OUTB}
C {lab_pin.sym} 2380 180 0 0 {name=lN4g lab=B}
C {lab_pin.sym} 2420 180 0 1 {name=lN4b lab=VSS}
N 2420 210 2420 230 {}
C {lab_pin.sym} 2420 230 0 1 {name=lN4s lab=VSS}
T {complement pull-down: the same size as N2} 2550 150 0 0 0.2 0.2 {}
