v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf: input buffer for the 200-400 MHz reference clock.
Two inverters, so CLK follows CLK_IN. The first is small so the clock source sees a light load;
the second, four times wider, drives the clock inputs of div2 and phase_gen.
Ports (in order): CLK_IN reference clock in, CLK buffered clock out, VDD, VSS.} -800 -700 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=CLK_IN}
C {opin.sym} -500 -410 0 0 {name=p2 lab=CLK}
C {iopin.sym} -500 -370 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -330 0 0 {name=p4 lab=VSS}
T {input inverter} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=CLK_IN}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=M}
T {input pull-up: twice the nmos width for equal rise and fall;
2 um is a light load on the reference input} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lN1d lab=M}
C {lab_pin.sym} -20 180 0 0 {name=lN1g lab=CLK_IN}
C {lab_pin.sym} 20 180 0 1 {name=lN1b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lN1s lab=VSS}
T {input pull-down: 1 um, a light load on the reference input} 150 150 0 0 0.2 0.2 {}
T {output inverter} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lP2s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lP2g lab=M}
C {lab_pin.sym} 820 0 0 1 {name=lP2b lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lP2d lab=CLK}
T {output pull-up: four times P1 (fan-out of 4 from M), twice the nmos width for equal rise and fall;
drives the clock loads of div2 and phase_gen} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lN2d lab=CLK}
C {lab_pin.sym} 780 180 0 0 {name=lN2g lab=M}
C {lab_pin.sym} 820 180 0 1 {name=lN2b lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lN2s lab=VSS}
T {output pull-down: four times N1 (fan-out of 4 from M)} 950 150 0 0 0.2 0.2 {}
