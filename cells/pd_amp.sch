v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_amp: sampling phase-detector amplifier, a NOR of IN and EN_N with a starved pull-down.
While IN, PH and EN_N are low, OUT is pulled to VDD. Once the line's edge makes IN rise, OUT ramps down at I(N1)/C,
where C is OUT's own load: the sampling capacitor (CRA or CRB in cs_filter, or the replica load in phase_gen).
TRK low opens the hold switch NH and freezes OUT on that capacitor, so no track switch stands between amplifier and capacitor.
PH high keeps the pull-up off while this amplifier's own share may be on, so a fast line never precharges a sharing CR.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=IN}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=TRK}
C {ipin.sym} -700 -390 0 0 {name=p8 lab=PH}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=EN_N}
C {ipin.sym} -700 -330 0 0 {name=p4 lab=IAMP}
C {opin.sym} -500 -290 0 0 {name=p5 lab=OUT}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p7 lab=VSS}
T {NOR stack: pull-up, phase gate, hold switch, ramp source, IN switch} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=EN_N}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=P1}
T {enable pmos of the NOR pull-up (on while EN_N is low); as wide as P2, so the series stack
can pull the sampling capacitor back to VDD while IN is low} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lP2s lab=PP}
C {lab_pin.sym} -20 180 0 0 {name=lP2g lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=lP2b lab=VDD}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lP2d lab=OUT}
T {IN pmos of the NOR pull-up: restores OUT to VDD while IN is low;
wide (4 um) because it charges the whole sampling capacitor} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=NH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lNHd lab=OUT}
C {lab_pin.sym} -20 360 0 0 {name=lNHg lab=TRK}
C {lab_pin.sym} 20 360 0 1 {name=lNHb lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lNHs lab=H}
T {hold switch: conducts while TRK is high; TRK low opens it and freezes OUT.
Wide for a small drop above the ramp source, so N1 stays the device that sets the ramp current;
its channel charge lands on OUT when it opens} 150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=N1 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {}
C {lab_pin.sym} 20 490 0 1 {name=lN1d lab=H}
C {lab_pin.sym} -20 540 0 0 {name=lN1g lab=IAMP}
C {lab_pin.sym} 20 540 0 1 {name=lN1b lab=VSS}
N 20 570 20 590 {}
C {lab_pin.sym} 20 590 0 1 {name=lN1s lab=X}
T {ramp current source (the starved pull-down): gate on IAMP from the bias diode NA (1/0.26 um);
the same length, so it carries eight times that branch's current; 0.26 um, twice the minimum,
for output resistance so the ramp stays straight as OUT falls} 150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=N2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 670 20 690 {}
C {lab_pin.sym} 20 670 0 1 {name=lN2d lab=X}
C {lab_pin.sym} -20 720 0 0 {name=lN2g lab=IN}
C {lab_pin.sym} 20 720 0 1 {name=lN2b lab=VSS}
N 20 750 20 770 {}
C {lab_pin.sym} 20 770 0 1 {name=lN2s lab=VSS}
T {IN switch at the foot: the line's rising edge starts the ramp; wide (6 um) so the
source of N1 stays near VSS and the current is set by IAMP, not by this switch} 150 690 0 0 0.2 0.2 {}
T {phase gate} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=PP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lPPs lab=P1}
C {lab_pin.sym} 780 0 0 0 {name=lPPg lab=PH}
C {lab_pin.sym} 820 0 0 1 {name=lPPb lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lPPd lab=PP}
T {phase pmos between the enable and IN devices: off while PH is high (Q for amp A, QB for amp B),
which spans this amplifier's own share; as wide as P2} 950 -30 0 0 0.2 0.2 {}
T {standby} 780 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 310 820 330 {}
C {lab_pin.sym} 820 310 0 1 {name=lN3d lab=OUT}
C {lab_pin.sym} 780 360 0 0 {name=lN3g lab=EN_N}
C {lab_pin.sym} 820 360 0 1 {name=lN3b lab=VSS}
N 820 390 820 410 {}
C {lab_pin.sym} 820 410 0 1 {name=lN3s lab=VSS}
T {the NOR's EN_N pull-down: parks OUT low when disabled; narrow (0.3 um) as it has
no timing role and its drain adds to the sampling node} 950 330 0 0 0.2 0.2 {}
