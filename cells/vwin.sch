v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin: window comparators on VCTRL} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=VREFH}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=VREFL}
C {opin.sym} -500 -330 0 0 {name=p4 lab=HI}
C {opin.sym} -500 -290 0 0 {name=p5 lab=LO}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p7 lab=VSS}
T {input filter} -820 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -800 0 0 0 {name=RF w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
N -800 -50 -800 -30 {}
C {lab_pin.sym} -800 -50 0 1 {name=lRFp lab=VCTRL}
N -800 30 -800 50 {}
C {lab_pin.sym} -800 50 0 1 {name=lRFm lab=VF}
T {about 200 kohm (0.5 um rppd, eight legs of 48 um): with CF, its own capacitance and the two input gates, a time constant
of about 27 ns, so the A/B alternation reaches VF at about a twelfth while a slow drift arrives 27 ns late} -650 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 180 0 0 {name=CF model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
N -800 130 -800 150 {}
C {lab_pin.sym} -800 130 0 1 {name=lCFp lab=VF}
N -800 210 -800 230 {}
C {lab_pin.sym} -800 230 0 1 {name=lCFm lab=VSS}
T {7 x 7 um (about 75 fF), half of the 150 fF behind RF; it charges only through RF,
so a share moves VCTRL against RF's near end alone} -650 150 0 0 0.2 0.2 {}
T {HI comparator: first stage} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=D1}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=D1}
T {mirror diode: 2 x 1 um, in stronger inversion than the pair (gm 0.6 of N1's at 0.8 uA),
so its mismatch counts at about half at the input} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=N1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lN1d lab=D1}
C {lab_pin.sym} -20 180 0 0 {name=lN1g lab=VF}
C {lab_pin.sym} 20 180 0 1 {name=lN1b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lN1s lab=T1}
T {input pair, filtered VCTRL: 4 x 1 um, so the pair's threshold mismatch is under 3 mV sigma;
its gate sits behind RF, off VCTRL} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=NT1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lNT1d lab=T1}
C {lab_pin.sym} -20 360 0 0 {name=lNT1g lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=lNT1b lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lNT1s lab=VSS}
T {tail: gate on VDD, so no bias line is needed; 0.3 x 20 um for about 1.7 uA at tt} 150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lP2s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lP2g lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=lP2b lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lP2d lab=O1}
T {mirror output: matched to P1} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lN2d lab=O1}
C {lab_pin.sym} 780 180 0 0 {name=lN2g lab=VREFH}
C {lab_pin.sym} 820 180 0 1 {name=lN2b lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lN2s lab=T1}
T {input pair, VREFH: matched to N1; O1 rises when VCTRL passes VREFH} 950 150 0 0 0.2 0.2 {}
T {HI comparator: hysteresis} 780 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=PX1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 400 820 420 {}
C {lab_pin.sym} 820 400 0 1 {name=lPX1s lab=VDD}
C {lab_pin.sym} 780 450 0 0 {name=lPX1g lab=D1}
C {lab_pin.sym} 820 450 0 1 {name=lPX1b lab=VDD}
N 820 480 820 500 {}
C {lab_pin.sym} 820 500 0 1 {name=lPX1d lab=X1}
T {hysteresis leg: 0.6 um against P2's 2 um adds 30 % to O1's pull-up while HI is set,
which puts the clearing point about 10 mV below the setting point at tt} 950 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 630 0 0 {name=PS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 580 820 600 {}
C {lab_pin.sym} 820 580 0 1 {name=lPS1s lab=X1}
C {lab_pin.sym} 780 630 0 0 {name=lPS1g lab=H1}
C {lab_pin.sym} 820 630 0 1 {name=lPS1b lab=VDD}
N 820 660 820 680 {}
C {lab_pin.sym} 820 680 0 1 {name=lPS1d lab=O1}
T {hysteresis switch: on while HI is set (H1 low); small, as it only passes PX1's current} 950 600 0 0 0.2 0.2 {}
T {HI comparator: second stage and output} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=PO1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -50 0 1 {name=lPO1s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lPO1g lab=O1}
C {lab_pin.sym} 1620 0 0 1 {name=lPO1b lab=VDD}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=lPO1d lab=H1}
T {second stage: a copy of P2, so H1 switches near where O1 meets D1, at the pair's balance,
whatever the corner; the first stage's gain is only about 20} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=NO1 l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lNO1d lab=H1}
C {lab_pin.sym} 1580 180 0 0 {name=lNO1g lab=VDD}
C {lab_pin.sym} 1620 180 0 1 {name=lNO1b lab=VSS}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lNO1s lab=VSS}
T {second-stage sink: gate on VDD, three times the tail's length; its current lets H1 fall
just above the pair's balance, which offsets the early pull of the hysteresis switch,
so HI sets within 0.5 mV of VREFH at tt, ss and ff} 1750 150 0 0 0.2 0.2 {}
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
T {LO comparator: first stage} -20 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=P3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1050 20 1070 {}
C {lab_pin.sym} 20 1050 0 1 {name=lP3s lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=lP3g lab=D2}
C {lab_pin.sym} 20 1100 0 1 {name=lP3b lab=VDD}
N 20 1130 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=lP3d lab=D2}
T {mirror diode: as P1} 150 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=N3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1230 20 1250 {}
C {lab_pin.sym} 20 1230 0 1 {name=lN3d lab=D2}
C {lab_pin.sym} -20 1280 0 0 {name=lN3g lab=VREFL}
C {lab_pin.sym} 20 1280 0 1 {name=lN3b lab=VSS}
N 20 1310 20 1330 {}
C {lab_pin.sym} 20 1330 0 1 {name=lN3s lab=T2}
T {input pair, VREFL: as N1 (the inputs are swapped against the HI comparator,
so O2 rises when VCTRL falls below VREFL)} 150 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=NT2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1410 20 1430 {}
C {lab_pin.sym} 20 1410 0 1 {name=lNT2d lab=T2}
C {lab_pin.sym} -20 1460 0 0 {name=lNT2g lab=VDD}
C {lab_pin.sym} 20 1460 0 1 {name=lNT2b lab=VSS}
N 20 1490 20 1510 {}
C {lab_pin.sym} 20 1510 0 1 {name=lNT2s lab=VSS}
T {tail: as NT1} 150 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=P4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1050 820 1070 {}
C {lab_pin.sym} 820 1050 0 1 {name=lP4s lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=lP4g lab=D2}
C {lab_pin.sym} 820 1100 0 1 {name=lP4b lab=VDD}
N 820 1130 820 1150 {}
C {lab_pin.sym} 820 1150 0 1 {name=lP4d lab=O2}
T {mirror output: as P2} 950 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=N4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1230 820 1250 {}
C {lab_pin.sym} 820 1230 0 1 {name=lN4d lab=O2}
C {lab_pin.sym} 780 1280 0 0 {name=lN4g lab=VF}
C {lab_pin.sym} 820 1280 0 1 {name=lN4b lab=VSS}
N 820 1310 820 1330 {}
C {lab_pin.sym} 820 1330 0 1 {name=lN4s lab=T2}
T {input pair, filtered VCTRL: as N1} 950 1250 0 0 0.2 0.2 {}
T {LO comparator: hysteresis} 780 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1550 0 0 {name=PX2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1500 820 1520 {}
C {lab_pin.sym} 820 1500 0 1 {name=lPX2s lab=VDD}
C {lab_pin.sym} 780 1550 0 0 {name=lPX2g lab=D2}
C {lab_pin.sym} 820 1550 0 1 {name=lPX2b lab=VDD}
N 820 1580 820 1600 {}
C {lab_pin.sym} 820 1600 0 1 {name=lPX2d lab=X2}
T {hysteresis leg: as PX1, so LO clears about 10 mV above where it sets} 950 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1730 0 0 {name=PS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1680 820 1700 {}
C {lab_pin.sym} 820 1680 0 1 {name=lPS2s lab=X2}
C {lab_pin.sym} 780 1730 0 0 {name=lPS2g lab=L1}
C {lab_pin.sym} 820 1730 0 1 {name=lPS2b lab=VDD}
N 820 1760 820 1780 {}
C {lab_pin.sym} 820 1780 0 1 {name=lPS2d lab=O2}
T {hysteresis switch: as PS1, on while LO is set} 950 1700 0 0 0.2 0.2 {}
T {LO comparator: second stage and output} 1580 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=PO3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1050 1620 1070 {}
C {lab_pin.sym} 1620 1050 0 1 {name=lPO3s lab=VDD}
C {lab_pin.sym} 1580 1100 0 0 {name=lPO3g lab=O2}
C {lab_pin.sym} 1620 1100 0 1 {name=lPO3b lab=VDD}
N 1620 1130 1620 1150 {}
C {lab_pin.sym} 1620 1150 0 1 {name=lPO3d lab=L1}
T {second stage: as PO1} 1750 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=NO3 l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1230 1620 1250 {}
C {lab_pin.sym} 1620 1230 0 1 {name=lNO3d lab=L1}
C {lab_pin.sym} 1580 1280 0 0 {name=lNO3g lab=VDD}
C {lab_pin.sym} 1620 1280 0 1 {name=lNO3b lab=VSS}
N 1620 1310 1620 1330 {}
C {lab_pin.sym} 1620 1330 0 1 {name=lNO3s lab=VSS}
T {second-stage sink: as NO1} 1750 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1460 0 0 {name=PO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1410 1620 1430 {}
C {lab_pin.sym} 1620 1410 0 1 {name=lPO4s lab=VDD}
C {lab_pin.sym} 1580 1460 0 0 {name=lPO4g lab=L1}
C {lab_pin.sym} 1620 1460 0 1 {name=lPO4b lab=VDD}
N 1620 1490 1620 1510 {}
C {lab_pin.sym} 1620 1510 0 1 {name=lPO4d lab=LO}
T {output inverter pull-up: as PO2, drives LO} 1750 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1640 0 0 {name=NO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1590 1620 1610 {}
C {lab_pin.sym} 1620 1590 0 1 {name=lNO4d lab=LO}
C {lab_pin.sym} 1580 1640 0 0 {name=lNO4g lab=L1}
C {lab_pin.sym} 1620 1640 0 1 {name=lNO4b lab=VSS}
N 1620 1670 1620 1690 {}
C {lab_pin.sym} 1620 1690 0 1 {name=lNO4s lab=VSS}
T {output inverter pull-down: as NO2} 1750 1610 0 0 0.2 0.2 {}
