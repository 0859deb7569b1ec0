v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the fixed VBP of the pmos starve devices, the gate line IAMP of the amplifiers' ramp sources, and the window voltages.
VBP and IAMP are diode-connected devices fed through rppd resistors (currents about (VDD - VGS) / R).
A four-resistor rppd ladder from VDD gives VREFH > VSTAR > VREFL (the window for vwin, VSTAR at its middle);
PREV, the preset for VCTRL, is VSTAR through one square of rppd. EN low switches all three branches off (standby).
Ports (in order): EN enable (high on), VBP, IAMP, VREFH, VREFL, VSTAR, PREV, VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=EN}
C {opin.sym} -500 -410 0 0 {name=p2 lab=VBP}
C {opin.sym} -500 -370 0 0 {name=p3 lab=IAMP}
C {opin.sym} -500 -330 0 0 {name=p4 lab=VREFH}
C {opin.sym} -500 -290 0 0 {name=p5 lab=VREFL}
C {opin.sym} -500 -250 0 0 {name=p6 lab=VSTAR}
C {opin.sym} -500 -210 0 0 {name=p7 lab=PREV}
C {iopin.sym} -500 -170 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -130 0 0 {name=p9 lab=VSS}
T {VBP branch} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lPBs lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lPBg lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=lPBb lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lPBd lab=VBP}
T {diode-connected pmos making VBP (VDD minus its gate-source voltage at RB's current);
0.5 um long like dl_stage's starve pmos P2/P4 (16/0.5 um), which so mirror it sixteen to one} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RB w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 130 0 150 {}
C {lab_pin.sym} 0 130 0 1 {name=lRBp lab=VBP}
N 0 210 0 230 {}
C {lab_pin.sym} 0 230 0 1 {name=lRBm lab=RB1}
T {sets the VBP branch current, about (VDD - |VGS of PB|) over 38 squares (1 x 38 um) of rppd;
1 um wide so the width error is a small part of the resistance} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=NEB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lNEBd lab=RB1}
C {lab_pin.sym} -20 360 0 0 {name=lNEBg lab=EN}
C {lab_pin.sym} 20 360 0 1 {name=lNEBb lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lNEBs lab=VSS}
T {enable switch: EN low stops the VBP branch current in standby;
4 um wide so its on-resistance is small against RB} 150 330 0 0 0.2 0.2 {}
T {IAMP branch} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RA w=1e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 -50 800 -30 {}
C {lab_pin.sym} 800 -50 0 1 {name=lRAp lab=VDD}
N 800 30 800 50 {}
C {lab_pin.sym} 800 50 0 1 {name=lRAm lab=IAMP}
T {sets the amplifier bias current, about (VDD - VGS of NA) over 42 squares (1 x 42 um) of rppd} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=NA l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lNAd lab=IAMP}
C {lab_pin.sym} 780 180 0 0 {name=lNAg lab=IAMP}
C {lab_pin.sym} 820 180 0 1 {name=lNAb lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lNAs lab=NA1}
T {diode of the amplifier current mirror: pd_amp's ramp source N1 (8/0.26 um) has the same
0.26 um length, so it carries eight times this branch's current} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=NEA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 310 820 330 {}
C {lab_pin.sym} 820 310 0 1 {name=lNEAd lab=NA1}
C {lab_pin.sym} 780 360 0 0 {name=lNEAg lab=EN}
C {lab_pin.sym} 820 360 0 1 {name=lNEAb lab=VSS}
N 820 390 820 410 {}
C {lab_pin.sym} 820 410 0 1 {name=lNEAs lab=VSS}
T {enable switch under the diode: EN low stops the current in standby; like pd_amp's IN switch N2
under its ramp source, it puts a switch in the diode's source; 4 um for a small drop} 950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 540 0 0 {name=CA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 800 490 800 510 {}
C {lab_pin.sym} 800 490 0 1 {name=lCAp lab=IAMP}
N 800 570 800 590 {}
C {lab_pin.sym} 800 590 0 1 {name=lCAm lab=VSS}
T {decoupling on IAMP: 100 um2 (10 x 10 um) holds the gate line of all ramp sources steady
against the kick through their gate-drain capacitance when the amplifiers switch} 950 510 0 0 0.2 0.2 {}
T {window ladder: 80 + 10.5 + 10.5 + 100 = 201 squares, all 1 um wide, about 23 uA} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -50 1600 -30 {}
C {lab_pin.sym} 1600 -50 0 1 {name=lR1p lab=VDD}
N 1600 30 1600 50 {}
C {lab_pin.sym} 1600 50 0 1 {name=lR1m lab=VREFH}
T {top of the ladder, 80 squares: puts VREFH at 121/201 = 0.60 of VDD (0.72 V at 1.2 V)} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 180 0 0 {name=R2 w=1e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 130 1600 150 {}
C {lab_pin.sym} 1600 130 0 1 {name=lR2p lab=VREFH}
N 1600 210 1600 230 {}
C {lab_pin.sym} 1600 230 0 1 {name=lR2m lab=VSTAR}
T {upper half of the window, 10.5 squares: VREFH - VSTAR = 10.5/201 of VDD (63 mV); VSTAR = 110.5/201 of VDD (0.66 V),
where the model command puts V* at tt: held level at zero error plus the share gates' charge (schematic)} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=R3 w=1e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 310 1600 330 {}
C {lab_pin.sym} 1600 310 0 1 {name=lR3p lab=VSTAR}
N 1600 390 1600 410 {}
C {lab_pin.sym} 1600 410 0 1 {name=lR3m lab=VREFL}
T {lower half of the window, 10.5 squares: equal to R2, so VSTAR sits in the middle of the window} 1750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 540 0 0 {name=R4 w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 490 1600 510 {}
C {lab_pin.sym} 1600 490 0 1 {name=lR4p lab=VREFL}
N 1600 570 1600 590 {}
C {lab_pin.sym} 1600 590 0 1 {name=lR4m lab=RL1}
T {bottom of the ladder, 100 squares: VREFL = 100/201 of VDD (0.60 V at 1.2 V)} 1750 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=NEL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 670 1620 690 {}
C {lab_pin.sym} 1620 670 0 1 {name=lNELd lab=RL1}
C {lab_pin.sym} 1580 720 0 0 {name=lNELg lab=EN}
C {lab_pin.sym} 1620 720 0 1 {name=lNELb lab=VSS}
N 1620 750 1620 770 {}
C {lab_pin.sym} 1620 770 0 1 {name=lNELs lab=VSS}
T {enable switch at the ladder's foot: EN low stops the ladder current in standby;
4 um so its on-resistance, which adds to R4's and lifts every tap, stays small} 1750 690 0 0 0.2 0.2 {}
T {preset output} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 180 0 0 {name=RP w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2400 130 2400 150 {}
C {lab_pin.sym} 2400 130 0 1 {name=lRPp lab=VSTAR}
N 2400 210 2400 230 {}
C {lab_pin.sym} 2400 230 0 1 {name=lRPm lab=PREV}
T {PREV = VSTAR through one square (1 x 1 um) of rppd: keeps the preset line a net of its own,
so the preset gate's charge is drawn through it and not straight off the window tap} 2550 150 0 0 0.2 0.2 {}
