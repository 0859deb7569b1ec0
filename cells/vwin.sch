v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin: window comparators on VCTRL.
Two five-transistor comparators (nmos input pair, pmos mirror load, long-channel tail with its gate on VDD), each followed by
two inverters: HI is high while VCTRL is above VREFH, LO is high while VCTRL is below VREFL.
Ports (in order): VCTRL control voltage (from cs_filter), VREFH, VREFL window limits (from bias), HI, LO flags, VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=VREFH}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=VREFL}
C {opin.sym} -500 -330 0 0 {name=p4 lab=HI}
C {opin.sym} -500 -290 0 0 {name=p5 lab=LO}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p7 lab=VSS}
T {HI comparator: VCTRL above VREFH; diode side} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=D1}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=D1}
T {diode of the pmos mirror load; 0.5 um long so it matches P2 better than a minimum device} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=N1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lN1d lab=D1}
C {lab_pin.sym} -20 180 0 0 {name=lN1g lab=VCTRL}
C {lab_pin.sym} 20 180 0 1 {name=lN1b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lN1s lab=T1}
T {input pair, VCTRL side: 2 x 0.5 um, larger than minimum for a smaller offset;
its 1 um2 gate is a small load on VCTRL next to the control capacitor} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=NT1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lNT1d lab=T1}
C {lab_pin.sym} -20 360 0 0 {name=lNT1g lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=lNT1b lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lNT1s lab=VSS}
T {tail: gate on VDD, so no bias line is needed; 0.3 x 8 um keeps the tail current small,
as VCTRL moves slowly and the comparator need not be fast} 150 330 0 0 0.2 0.2 {}
T {HI comparator: output side} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lP2s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lP2g lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=lP2b lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lP2d lab=O1}
T {mirror load: turns the pair's current difference into the single-ended O1; matched to P1} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lN2d lab=O1}
C {lab_pin.sym} 780 180 0 0 {name=lN2g lab=VREFH}
C {lab_pin.sym} 820 180 0 1 {name=lN2b lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lN2s lab=T1}
T {input pair, VREFH side: matched to N1; O1 is high when VCTRL is above VREFH} 950 150 0 0 0.2 0.2 {}
T {HI output inverters} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=PO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -50 0 1 {name=lPO1s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lPO1g lab=O1}
C {lab_pin.sym} 1620 0 0 1 {name=lPO1b lab=VDD}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=lPO1d lab=H1}
T {first inverter pull-up: small, so O1 carries a light load} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=NO1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lNO1d lab=H1}
C {lab_pin.sym} 1580 180 0 0 {name=lNO1g lab=O1}
C {lab_pin.sym} 1620 180 0 1 {name=lNO1b lab=VSS}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lNO1s lab=VSS}
T {first inverter pull-down, weak (0.15 x 0.5 um): lifts the inverter's threshold above O1's low level,
which cannot fall below the tail node T1} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=PO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 310 1620 330 {}
C {lab_pin.sym} 1620 310 0 1 {name=lPO2s lab=VDD}
C {lab_pin.sym} 1580 360 0 0 {name=lPO2g lab=H1}
C {lab_pin.sym} 1620 360 0 1 {name=lPO2b lab=VDD}
N 1620 390 1620 410 {}
C {lab_pin.sym} 1620 410 0 1 {name=lPO2d lab=HI}
T {output inverter pull-up: drives HI to the logic; twice NO2 for equal edges} 1750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=NO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 490 1620 510 {}
C {lab_pin.sym} 1620 490 0 1 {name=lNO2d lab=HI}
C {lab_pin.sym} 1580 540 0 0 {name=lNO2g lab=H1}
C {lab_pin.sym} 1620 540 0 1 {name=lNO2b lab=VSS}
N 1620 570 1620 590 {}
C {lab_pin.sym} 1620 590 0 1 {name=lNO2s lab=VSS}
T {output inverter pull-down: half of PO2} 1750 510 0 0 0.2 0.2 {}
T {LO comparator: VCTRL below VREFL; diode side} -20 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=P3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 850 20 870 {}
C {lab_pin.sym} 20 850 0 1 {name=lP3s lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=lP3g lab=D2}
C {lab_pin.sym} 20 900 0 1 {name=lP3b lab=VDD}
N 20 930 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=lP3d lab=D2}
T {diode of the mirror load: as P1} 150 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=N3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1030 0 1 {name=lN3d lab=D2}
C {lab_pin.sym} -20 1080 0 0 {name=lN3g lab=VREFL}
C {lab_pin.sym} 20 1080 0 1 {name=lN3b lab=VSS}
N 20 1110 20 1130 {}
C {lab_pin.sym} 20 1130 0 1 {name=lN3s lab=T2}
T {input pair, VREFL side (the inputs are swapped against the HI comparator, so O2 rises when VCTRL
falls below VREFL); as N1} 150 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=NT2 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1210 20 1230 {}
C {lab_pin.sym} 20 1210 0 1 {name=lNT2d lab=T2}
C {lab_pin.sym} -20 1260 0 0 {name=lNT2g lab=VDD}
C {lab_pin.sym} 20 1260 0 1 {name=lNT2b lab=VSS}
N 20 1290 20 1310 {}
C {lab_pin.sym} 20 1310 0 1 {name=lNT2s lab=VSS}
T {tail: as NT1} 150 1230 0 0 0.2 0.2 {}
T {LO comparator: output side} 780 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=P4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 850 820 870 {}
C {lab_pin.sym} 820 850 0 1 {name=lP4s lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=lP4g lab=D2}
C {lab_pin.sym} 820 900 0 1 {name=lP4b lab=VDD}
N 820 930 820 950 {}
C {lab_pin.sym} 820 950 0 1 {name=lP4d lab=O2}
T {mirror load: as P2} 950 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1080 0 0 {name=N4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1030 820 1050 {}
C {lab_pin.sym} 820 1030 0 1 {name=lN4d lab=O2}
C {lab_pin.sym} 780 1080 0 0 {name=lN4g lab=VCTRL}
C {lab_pin.sym} 820 1080 0 1 {name=lN4b lab=VSS}
N 820 1110 820 1130 {}
C {lab_pin.sym} 820 1130 0 1 {name=lN4s lab=T2}
T {input pair, VCTRL side: as N1; a second 1 um2 gate on VCTRL} 950 1050 0 0 0.2 0.2 {}
T {LO output inverters} 1580 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=PO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 850 1620 870 {}
C {lab_pin.sym} 1620 850 0 1 {name=lPO3s lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=lPO3g lab=O2}
C {lab_pin.sym} 1620 900 0 1 {name=lPO3b lab=VDD}
N 1620 930 1620 950 {}
C {lab_pin.sym} 1620 950 0 1 {name=lPO3d lab=L1}
T {first inverter pull-up: as PO1} 1750 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=NO3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1030 1620 1050 {}
C {lab_pin.sym} 1620 1030 0 1 {name=lNO3d lab=L1}
C {lab_pin.sym} 1580 1080 0 0 {name=lNO3g lab=O2}
C {lab_pin.sym} 1620 1080 0 1 {name=lNO3b lab=VSS}
N 1620 1110 1620 1130 {}
C {lab_pin.sym} 1620 1130 0 1 {name=lNO3s lab=VSS}
T {first inverter pull-down, weak: as NO1 (threshold above O2's low level, set by T2)} 1750 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1260 0 0 {name=PO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1210 1620 1230 {}
C {lab_pin.sym} 1620 1210 0 1 {name=lPO4s lab=VDD}
C {lab_pin.sym} 1580 1260 0 0 {name=lPO4g lab=L1}
C {lab_pin.sym} 1620 1260 0 1 {name=lPO4b lab=VDD}
N 1620 1290 1620 1310 {}
C {lab_pin.sym} 1620 1310 0 1 {name=lPO4d lab=LO}
T {output inverter pull-up: as PO2, drives LO} 1750 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=NO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1390 1620 1410 {}
C {lab_pin.sym} 1620 1390 0 1 {name=lNO4d lab=LO}
C {lab_pin.sym} 1580 1440 0 0 {name=lNO4g lab=L1}
C {lab_pin.sym} 1620 1440 0 1 {name=lNO4b lab=VSS}
N 1620 1470 1620 1490 {}
C {lab_pin.sym} 1620 1490 0 1 {name=lNO4s lab=VSS}
T {output inverter pull-down: as NO2} 1750 1410 0 0 0.2 0.2 {}
