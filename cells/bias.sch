v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the fixed VBP of the pmos starve devices, the gate line IAMP of the amplifiers' ramp sources, the window voltages and the preset.
VBP is a diode-connected pmos fed through an rppd resistor (current about (VDD - VGS) / R). IAMP is a diode fed with a replica of the line's
starve current at VSTAR, divided by the band code's upper bits B2..B5 so that the amplifiers' slope falls as the line's delay rises.
A five-resistor rppd ladder from VDD gives VREFH > VQH > VSTAR > VREFL (the window for vwin, VSTAR at its middle, VQH midway up).
PRESEL[1:0] picks the preset PREV through a tree of transmission gates and one square of rppd: 0 VREFL, 1 VSTAR, 2 VQH, 3 VREFH.
EN low switches all three branches off (standby).
Ports (in order): EN enable (high on), PRESEL0, PRESEL1, B2..B5 band code (upper bits), VBP, IAMP, VREFH, VREFL, VSTAR, PREV, VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=EN}
C {ipin.sym} -700 -530 0 0 {name=p10 lab=PRESEL0}
C {ipin.sym} -700 -490 0 0 {name=p11 lab=PRESEL1}
C {ipin.sym} -700 -610 0 0 {name=p12 lab=B2}
C {ipin.sym} -700 -650 0 0 {name=p13 lab=B3}
C {ipin.sym} -700 -690 0 0 {name=p14 lab=B4}
C {ipin.sym} -700 -730 0 0 {name=p15 lab=B5}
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
0.5 um long like dl_stage's starve pmos P2/P4 (40/0.5 um), which so mirror it forty to one} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RB w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 130 0 150 {}
C {lab_pin.sym} 0 130 0 1 {name=lRBp lab=VBP}
N 0 210 0 230 {}
C {lab_pin.sym} 0 230 0 1 {name=lRBm lab=RB1}
T {sets the VBP branch current, about (VDD - |VGS of PB|) over 30 squares (1 x 30 um) of rppd;
30 squares (38 before the bank's bottom plates) balance the A/B split of the closed loop at ss against ff
(ss and ff at 400 MHz: 9.8 and 5.0 ps at 38 squares, 8.6 and 0.6 ps at 30); fewer widen the split at 200 MHz;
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
T {IAMP branch: a replica of the line's starve current, divided by the band code} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NR l=0.457u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lNRd lab=PG}
C {lab_pin.sym} 780 0 0 0 {name=lNRg lab=VSTAR}
C {lab_pin.sym} 820 0 0 1 {name=lNRb lab=VSS}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lNRs lab=NR1}
T {replica of dl_stage's starve nmos N2/N4 (5.5/0.457 um, the same kind at nearly the same length), gate on VSTAR: its current follows the line's
fall current over corners, so the slope per band tracks the delay per band; a fifth of the starve device's W/L
(1.15/0.457 um, about 25 % more current than 1/0.5 um), so that the line's stronger starve device keeps A
and the root at ff below 0.75} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=NER l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lNERd lab=NR1}
C {lab_pin.sym} 780 180 0 0 {name=lNERg lab=EN}
C {lab_pin.sym} 820 180 0 1 {name=lNERb lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lNERs lab=VSS}
T {enable switch under the replica: EN low stops the reference current in standby; 4 um for a small drop} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=NA l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 310 820 330 {}
C {lab_pin.sym} 820 310 0 1 {name=lNAd lab=IAMP}
C {lab_pin.sym} 780 360 0 0 {name=lNAg lab=IAMP}
C {lab_pin.sym} 820 360 0 1 {name=lNAb lab=VSS}
N 820 390 820 410 {}
C {lab_pin.sym} 820 410 0 1 {name=lNAs lab=NA1}
T {diode of the amplifier current mirror: pd_amp's ramp source N1 (8/0.26 um) has the same
0.26 um length, so it carries eight times this branch's current} 950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=NEA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 490 820 510 {}
C {lab_pin.sym} 820 490 0 1 {name=lNEAd lab=NA1}
C {lab_pin.sym} 780 540 0 0 {name=lNEAg lab=EN}
C {lab_pin.sym} 820 540 0 1 {name=lNEAb lab=VSS}
N 820 570 820 590 {}
C {lab_pin.sym} 820 590 0 1 {name=lNEAs lab=VSS}
T {enable switch under the diode: EN low stops the current in standby; like pd_amp's IN switch N2
under its ramp source, it puts a switch in the diode's source; 4 um for a small drop} 950 510 0 0 0.2 0.2 {}
T {code divider: pmos diode of 15.5 + 4 B2 + 8 B3 + 16 B4 + 32 B5 units of 0.5/0.5 um, output 23.5 units} 4980 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=PR0 l=0.5u w=7.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 -50 5020 -30 {}
C {lab_pin.sym} 5020 -50 0 1 {name=lPR0s lab=PS0}
C {lab_pin.sym} 4980 0 0 0 {name=lPR0g lab=PG}
C {lab_pin.sym} 5020 0 0 1 {name=lPR0b lab=VDD}
N 5020 30 5020 50 {}
C {lab_pin.sym} 5020 50 0 1 {name=lPR0d lab=PG}
T {diode base, 15.5 units: the line's fixed load is about 14 bank units plus 1.5 for the two lower bits,
which the divider leaves out, so the output current goes as 1/(14 + code) like the line's delay} 5150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 180 0 0 {name=PW0 l=0.13u w=7.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 130 5020 150 {}
C {lab_pin.sym} 5020 130 0 1 {name=lPW0s lab=VDD}
C {lab_pin.sym} 4980 180 0 0 {name=lPW0g lab=ENN}
C {lab_pin.sym} 5020 180 0 1 {name=lPW0b lab=VDD}
N 5020 210 5020 230 {}
C {lab_pin.sym} 5020 230 0 1 {name=lPW0d lab=PS0}
T {source switch of the base, on while EN is high; each finger's switch has its finger's width,
so every finger drops the same voltage} 5150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 360 0 0 {name=PR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 310 5020 330 {}
C {lab_pin.sym} 5020 310 0 1 {name=lPR2s lab=PS2}
C {lab_pin.sym} 4980 360 0 0 {name=lPR2g lab=PG}
C {lab_pin.sym} 5020 360 0 1 {name=lPR2b lab=VDD}
N 5020 390 5020 410 {}
C {lab_pin.sym} 5020 410 0 1 {name=lPR2d lab=PG}
T {diode finger of 4 units for B2} 5150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 540 0 0 {name=PW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 490 5020 510 {}
C {lab_pin.sym} 5020 490 0 1 {name=lPW2s lab=VDD}
C {lab_pin.sym} 4980 540 0 0 {name=lPW2g lab=BN2}
C {lab_pin.sym} 5020 540 0 1 {name=lPW2b lab=VDD}
N 5020 570 5020 590 {}
C {lab_pin.sym} 5020 590 0 1 {name=lPW2d lab=PS2}
T {switch of the B2 finger, on while B2 is high} 5150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 720 0 0 {name=PR3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 670 5020 690 {}
C {lab_pin.sym} 5020 670 0 1 {name=lPR3s lab=PS3}
C {lab_pin.sym} 4980 720 0 0 {name=lPR3g lab=PG}
C {lab_pin.sym} 5020 720 0 1 {name=lPR3b lab=VDD}
N 5020 750 5020 770 {}
C {lab_pin.sym} 5020 770 0 1 {name=lPR3d lab=PG}
T {diode finger of 8 units for B3} 5150 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 900 0 0 {name=PW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 850 5020 870 {}
C {lab_pin.sym} 5020 850 0 1 {name=lPW3s lab=VDD}
C {lab_pin.sym} 4980 900 0 0 {name=lPW3g lab=BN3}
C {lab_pin.sym} 5020 900 0 1 {name=lPW3b lab=VDD}
N 5020 930 5020 950 {}
C {lab_pin.sym} 5020 950 0 1 {name=lPW3d lab=PS3}
T {switch of the B3 finger} 5150 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=PR4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 -50 5820 -30 {}
C {lab_pin.sym} 5820 -50 0 1 {name=lPR4s lab=PS4}
C {lab_pin.sym} 5780 0 0 0 {name=lPR4g lab=PG}
C {lab_pin.sym} 5820 0 0 1 {name=lPR4b lab=VDD}
N 5820 30 5820 50 {}
C {lab_pin.sym} 5820 50 0 1 {name=lPR4d lab=PG}
T {diode finger of 16 units for B4} 5950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 180 0 0 {name=PW4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 130 5820 150 {}
C {lab_pin.sym} 5820 130 0 1 {name=lPW4s lab=VDD}
C {lab_pin.sym} 5780 180 0 0 {name=lPW4g lab=BN4}
C {lab_pin.sym} 5820 180 0 1 {name=lPW4b lab=VDD}
N 5820 210 5820 230 {}
C {lab_pin.sym} 5820 230 0 1 {name=lPW4d lab=PS4}
T {switch of the B4 finger} 5950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 360 0 0 {name=PR5 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 310 5820 330 {}
C {lab_pin.sym} 5820 310 0 1 {name=lPR5s lab=PS5}
C {lab_pin.sym} 5780 360 0 0 {name=lPR5g lab=PG}
C {lab_pin.sym} 5820 360 0 1 {name=lPR5b lab=VDD}
N 5820 390 5820 410 {}
C {lab_pin.sym} 5820 410 0 1 {name=lPR5d lab=PG}
T {diode finger of 32 units for B5} 5950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 540 0 0 {name=PW5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 490 5820 510 {}
C {lab_pin.sym} 5820 490 0 1 {name=lPW5s lab=VDD}
C {lab_pin.sym} 5780 540 0 0 {name=lPW5g lab=BN5}
C {lab_pin.sym} 5820 540 0 1 {name=lPW5b lab=VDD}
N 5820 570 5820 590 {}
C {lab_pin.sym} 5820 590 0 1 {name=lPW5d lab=PS5}
T {switch of the B5 finger} 5950 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 720 0 0 {name=PM l=0.5u w=11.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 670 5820 690 {}
C {lab_pin.sym} 5820 670 0 1 {name=lPMs lab=PSM}
C {lab_pin.sym} 5780 720 0 0 {name=lPMg lab=PG}
C {lab_pin.sym} 5820 720 0 1 {name=lPMb lab=VDD}
N 5820 750 5820 770 {}
C {lab_pin.sym} 5820 770 0 1 {name=lPMd lab=IAMP}
T {mirror output, 23.5 units: equal to the diode at codes 8 to 11 (band 9 makes 2.5 ns at tt),
half of it near code 31 (5 ns at tt)} 5950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 900 0 0 {name=PWM l=0.13u w=11.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 850 5820 870 {}
C {lab_pin.sym} 5820 850 0 1 {name=lPWMs lab=VDD}
C {lab_pin.sym} 5780 900 0 0 {name=lPWMg lab=ENN}
C {lab_pin.sym} 5820 900 0 1 {name=lPWMb lab=VDD}
N 5820 930 5820 950 {}
C {lab_pin.sym} 5820 950 0 1 {name=lPWMd lab=PSM}
T {source switch of the output, as wide as its device} 5950 870 0 0 0.2 0.2 {}
T {code and enable inverters} 6580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=PIENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6620 -50 6620 -30 {}
C {lab_pin.sym} 6620 -50 0 1 {name=lPIENNs lab=VDD}
C {lab_pin.sym} 6580 0 0 0 {name=lPIENNg lab=EN}
C {lab_pin.sym} 6620 0 0 1 {name=lPIENNb lab=VDD}
N 6620 30 6620 50 {}
C {lab_pin.sym} 6620 50 0 1 {name=lPIENNd lab=ENN}
T {ENN = not EN for the switches' gates; a static input, so near-minimum (1/0.13 um)} 6750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 180 0 0 {name=NIENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6620 130 6620 150 {}
C {lab_pin.sym} 6620 130 0 1 {name=lNIENNd lab=ENN}
C {lab_pin.sym} 6580 180 0 0 {name=lNIENNg lab=EN}
C {lab_pin.sym} 6620 180 0 1 {name=lNIENNb lab=VSS}
N 6620 210 6620 230 {}
C {lab_pin.sym} 6620 230 0 1 {name=lNIENNs lab=VSS}
T {pull-down: half of the pmos} 6750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 360 0 0 {name=PIBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6620 310 6620 330 {}
C {lab_pin.sym} 6620 310 0 1 {name=lPIBN2s lab=VDD}
C {lab_pin.sym} 6580 360 0 0 {name=lPIBN2g lab=B2}
C {lab_pin.sym} 6620 360 0 1 {name=lPIBN2b lab=VDD}
N 6620 390 6620 410 {}
C {lab_pin.sym} 6620 410 0 1 {name=lPIBN2d lab=BN2}
T {BN2 = not B2: as PIENN} 6750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 540 0 0 {name=NIBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6620 490 6620 510 {}
C {lab_pin.sym} 6620 490 0 1 {name=lNIBN2d lab=BN2}
C {lab_pin.sym} 6580 540 0 0 {name=lNIBN2g lab=B2}
C {lab_pin.sym} 6620 540 0 1 {name=lNIBN2b lab=VSS}
N 6620 570 6620 590 {}
C {lab_pin.sym} 6620 590 0 1 {name=lNIBN2s lab=VSS}
T {pull-down: half of the pmos} 6750 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 720 0 0 {name=PIBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6620 670 6620 690 {}
C {lab_pin.sym} 6620 670 0 1 {name=lPIBN3s lab=VDD}
C {lab_pin.sym} 6580 720 0 0 {name=lPIBN3g lab=B3}
C {lab_pin.sym} 6620 720 0 1 {name=lPIBN3b lab=VDD}
N 6620 750 6620 770 {}
C {lab_pin.sym} 6620 770 0 1 {name=lPIBN3d lab=BN3}
T {BN3 = not B3: as PIENN} 6750 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 900 0 0 {name=NIBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6620 850 6620 870 {}
C {lab_pin.sym} 6620 850 0 1 {name=lNIBN3d lab=BN3}
C {lab_pin.sym} 6580 900 0 0 {name=lNIBN3g lab=B3}
C {lab_pin.sym} 6620 900 0 1 {name=lNIBN3b lab=VSS}
N 6620 930 6620 950 {}
C {lab_pin.sym} 6620 950 0 1 {name=lNIBN3s lab=VSS}
T {pull-down: half of the pmos} 6750 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 1080 0 0 {name=PIBN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6620 1030 6620 1050 {}
C {lab_pin.sym} 6620 1030 0 1 {name=lPIBN4s lab=VDD}
C {lab_pin.sym} 6580 1080 0 0 {name=lPIBN4g lab=B4}
C {lab_pin.sym} 6620 1080 0 1 {name=lPIBN4b lab=VDD}
N 6620 1110 6620 1130 {}
C {lab_pin.sym} 6620 1130 0 1 {name=lPIBN4d lab=BN4}
T {BN4 = not B4: as PIENN} 6750 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 1260 0 0 {name=NIBN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6620 1210 6620 1230 {}
C {lab_pin.sym} 6620 1210 0 1 {name=lNIBN4d lab=BN4}
C {lab_pin.sym} 6580 1260 0 0 {name=lNIBN4g lab=B4}
C {lab_pin.sym} 6620 1260 0 1 {name=lNIBN4b lab=VSS}
N 6620 1290 6620 1310 {}
C {lab_pin.sym} 6620 1310 0 1 {name=lNIBN4s lab=VSS}
T {pull-down: half of the pmos} 6750 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 1440 0 0 {name=PIBN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6620 1390 6620 1410 {}
C {lab_pin.sym} 6620 1390 0 1 {name=lPIBN5s lab=VDD}
C {lab_pin.sym} 6580 1440 0 0 {name=lPIBN5g lab=B5}
C {lab_pin.sym} 6620 1440 0 1 {name=lPIBN5b lab=VDD}
N 6620 1470 6620 1490 {}
C {lab_pin.sym} 6620 1490 0 1 {name=lPIBN5d lab=BN5}
T {BN5 = not B5: as PIENN} 6750 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 1620 0 0 {name=NIBN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6620 1570 6620 1590 {}
C {lab_pin.sym} 6620 1570 0 1 {name=lNIBN5d lab=BN5}
C {lab_pin.sym} 6580 1620 0 0 {name=lNIBN5g lab=B5}
C {lab_pin.sym} 6620 1620 0 1 {name=lNIBN5b lab=VSS}
N 6620 1650 6620 1670 {}
C {lab_pin.sym} 6620 1670 0 1 {name=lNIBN5s lab=VSS}
T {pull-down: half of the pmos} 6750 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=CA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 800 670 800 690 {}
C {lab_pin.sym} 800 670 0 1 {name=lCAp lab=IAMP}
N 800 750 800 770 {}
C {lab_pin.sym} 800 770 0 1 {name=lCAm lab=VSS}
T {decoupling on IAMP: 100 um2 (10 x 10 um) holds the gate line of all ramp sources steady
against the kick through their gate-drain capacitance when the amplifiers switch} 950 510 0 0 0.2 0.2 {}
T {window ladder: 80 + 5.12 + 5.12 + 10.5 + 100 squares, all 4 um wide, about 92 uA. The width sets the taps' source
resistance (about 1.8 kohm at VREFH at ss, -40 C), which is part of the preset's time constant} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=4e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -50 1600 -30 {}
C {lab_pin.sym} 1600 -50 0 1 {name=lR1p lab=VDD}
N 1600 30 1600 50 {}
C {lab_pin.sym} 1600 50 0 1 {name=lR1m lab=VREFH}
T {top of the ladder, 80 squares: puts VREFH at 121/201 = 0.60 of VDD (0.72 V at 1.2 V)} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 180 0 0 {name=R2A w=4e-6 l=5.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 130 1600 150 {}
C {lab_pin.sym} 1600 130 0 1 {name=lR2Ap lab=VREFH}
N 1600 210 1600 230 {}
C {lab_pin.sym} 1600 230 0 1 {name=lR2Am lab=VQH}
T {top of the window, 5.12 squares: VQH midway between VSTAR and VREFH (0.69 V at 1.2 V), the preset for PRESEL = 2.
Each half is 0.13 squares short of 5.25 because a split adds two resistor heads; so VREFH, VSTAR and VREFL stay within 0.05 mV of the one-piece R2 (op, tt)} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=R2B w=4e-6 l=5.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 310 1600 330 {}
C {lab_pin.sym} 1600 310 0 1 {name=lR2Bp lab=VQH}
N 1600 390 1600 410 {}
C {lab_pin.sym} 1600 410 0 1 {name=lR2Bm lab=VSTAR}
T {lower quarter, 5.12 squares: with R2A it forms the upper half of the window, equal to R3 (10.5 squares): VREFH - VSTAR = 10.5/201 of VDD (63 mV);
VSTAR = 110.5/201 of VDD (0.66 V), where the model command puts V* at tt: held level at zero error plus the share gates' charge (schematic)} 1750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 540 0 0 {name=R3 w=4e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 490 1600 510 {}
C {lab_pin.sym} 1600 490 0 1 {name=lR3p lab=VSTAR}
N 1600 570 1600 590 {}
C {lab_pin.sym} 1600 590 0 1 {name=lR3m lab=VREFL}
T {lower half of the window, 10.5 squares: equal to R2A and R2B together, so VSTAR sits in the middle of the window} 1750 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=R4 w=4e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 670 1600 690 {}
C {lab_pin.sym} 1600 670 0 1 {name=lR4p lab=VREFL}
N 1600 750 1600 770 {}
C {lab_pin.sym} 1600 770 0 1 {name=lR4m lab=RL1}
T {bottom of the ladder, 100 squares: VREFL = 100/201 of VDD (0.60 V at 1.2 V)} 1750 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=NEL l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 850 1620 870 {}
C {lab_pin.sym} 1620 850 0 1 {name=lNELd lab=RL1}
C {lab_pin.sym} 1580 900 0 0 {name=lNELg lab=EN}
C {lab_pin.sym} 1620 900 0 1 {name=lNELb lab=VSS}
N 1620 930 1620 950 {}
C {lab_pin.sym} 1620 950 0 1 {name=lNELs lab=VSS}
T {enable switch at the ladder's foot: EN low stops the ladder current in standby;
16 um in four fingers, four times the ladder's width like the resistors, so its share of R4 stays the same} 1750 870 0 0 0.2 0.2 {}
T {preset select: decode inverters} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=PI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -50 0 1 {name=lPI0s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=lPI0g lab=PRESEL0}
C {lab_pin.sym} 2420 0 0 1 {name=lPI0b lab=VDD}
N 2420 30 2420 50 {}
C {lab_pin.sym} 2420 50 0 1 {name=lPI0d lab=SN0}
T {SN0 = not PRESEL0 for the select gates' other halves; a static input, so near-minimum (1/0.13 um)} 2550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=NI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 130 2420 150 {}
C {lab_pin.sym} 2420 130 0 1 {name=lNI0d lab=SN0}
C {lab_pin.sym} 2380 180 0 0 {name=lNI0g lab=PRESEL0}
C {lab_pin.sym} 2420 180 0 1 {name=lNI0b lab=VSS}
N 2420 210 2420 230 {}
C {lab_pin.sym} 2420 230 0 1 {name=lNI0s lab=VSS}
T {pull-down of the SN0 inverter: half of PI0} 2550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=PI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 310 2420 330 {}
C {lab_pin.sym} 2420 310 0 1 {name=lPI1s lab=VDD}
C {lab_pin.sym} 2380 360 0 0 {name=lPI1g lab=PRESEL1}
C {lab_pin.sym} 2420 360 0 1 {name=lPI1b lab=VDD}
N 2420 390 2420 410 {}
C {lab_pin.sym} 2420 410 0 1 {name=lPI1d lab=SN1}
T {SN1 = not PRESEL1: as PI0} 2550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=NI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 490 2420 510 {}
C {lab_pin.sym} 2420 490 0 1 {name=lNI1d lab=SN1}
C {lab_pin.sym} 2380 540 0 0 {name=lNI1g lab=PRESEL1}
C {lab_pin.sym} 2420 540 0 1 {name=lNI1b lab=VSS}
N 2420 570 2420 590 {}
C {lab_pin.sym} 2420 590 0 1 {name=lNI1s lab=VSS}
T {pull-down of the SN1 inverter: as NI0} 2550 510 0 0 0.2 0.2 {}
T {preset select: PRESEL0 picks within each pair} 3180 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=NL0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -50 3220 -30 {}
C {lab_pin.sym} 3220 -50 0 1 {name=lNL0d lab=VREFL}
C {lab_pin.sym} 3180 0 0 0 {name=lNL0g lab=SN0}
C {lab_pin.sym} 3220 0 0 1 {name=lNL0b lab=VSS}
N 3220 30 3220 50 {}
C {lab_pin.sym} 3220 50 0 1 {name=lNL0s lab=SELL}
T {VREFL to SELL while PRESEL0 is low, nmos half. Every select gate is 40 um a half, because the taps sit mid-rail
where both halves conduct weakly and a probe decides 140 ns after PRESEL moves. Fingers of 8 um: the kit's models misread
a single finger wider than about 10 um, and a narrower nmos finger is weaker near its threshold} 3350 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 180 0 0 {name=PL0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 130 3220 150 {}
C {lab_pin.sym} 3220 130 0 1 {name=lPL0s lab=SELL}
C {lab_pin.sym} 3180 180 0 0 {name=lPL0g lab=PRESEL0}
C {lab_pin.sym} 3220 180 0 1 {name=lPL0b lab=VDD}
N 3220 210 3220 230 {}
C {lab_pin.sym} 3220 230 0 1 {name=lPL0d lab=VREFL}
T {pmos half: twice the nmos width for a similar on-resistance} 3350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=NL1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 310 3220 330 {}
C {lab_pin.sym} 3220 310 0 1 {name=lNL1d lab=VSTAR}
C {lab_pin.sym} 3180 360 0 0 {name=lNL1g lab=PRESEL0}
C {lab_pin.sym} 3220 360 0 1 {name=lNL1b lab=VSS}
N 3220 390 3220 410 {}
C {lab_pin.sym} 3220 410 0 1 {name=lNL1s lab=SELL}
T {VSTAR to SELL while PRESEL0 is high, nmos half} 3350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 540 0 0 {name=PL1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 490 3220 510 {}
C {lab_pin.sym} 3220 490 0 1 {name=lPL1s lab=SELL}
C {lab_pin.sym} 3180 540 0 0 {name=lPL1g lab=SN0}
C {lab_pin.sym} 3220 540 0 1 {name=lPL1b lab=VDD}
N 3220 570 3220 590 {}
C {lab_pin.sym} 3220 590 0 1 {name=lPL1d lab=VSTAR}
T {pmos half: as PL0} 3350 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 720 0 0 {name=NH0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 670 3220 690 {}
C {lab_pin.sym} 3220 670 0 1 {name=lNH0d lab=VQH}
C {lab_pin.sym} 3180 720 0 0 {name=lNH0g lab=SN0}
C {lab_pin.sym} 3220 720 0 1 {name=lNH0b lab=VSS}
N 3220 750 3220 770 {}
C {lab_pin.sym} 3220 770 0 1 {name=lNH0s lab=SELH}
T {VQH to SELH while PRESEL0 is low, nmos half} 3350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=PH0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 850 3220 870 {}
C {lab_pin.sym} 3220 850 0 1 {name=lPH0s lab=SELH}
C {lab_pin.sym} 3180 900 0 0 {name=lPH0g lab=PRESEL0}
C {lab_pin.sym} 3220 900 0 1 {name=lPH0b lab=VDD}
N 3220 930 3220 950 {}
C {lab_pin.sym} 3220 950 0 1 {name=lPH0d lab=VQH}
T {pmos half: as PL0} 3350 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1080 0 0 {name=NH1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 1030 3220 1050 {}
C {lab_pin.sym} 3220 1030 0 1 {name=lNH1d lab=VREFH}
C {lab_pin.sym} 3180 1080 0 0 {name=lNH1g lab=PRESEL0}
C {lab_pin.sym} 3220 1080 0 1 {name=lNH1b lab=VSS}
N 3220 1110 3220 1130 {}
C {lab_pin.sym} 3220 1130 0 1 {name=lNH1s lab=SELH}
T {VREFH to SELH while PRESEL0 is high, nmos half} 3350 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1260 0 0 {name=PH1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 1210 3220 1230 {}
C {lab_pin.sym} 3220 1210 0 1 {name=lPH1s lab=SELH}
C {lab_pin.sym} 3180 1260 0 0 {name=lPH1g lab=SN0}
C {lab_pin.sym} 3220 1260 0 1 {name=lPH1b lab=VDD}
N 3220 1290 3220 1310 {}
C {lab_pin.sym} 3220 1310 0 1 {name=lPH1d lab=VREFH}
T {pmos half: as PL0} 3350 1230 0 0 0.2 0.2 {}
T {preset select: PRESEL1 picks the pair, then the preset output} 3980 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=NS0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 -50 4020 -30 {}
C {lab_pin.sym} 4020 -50 0 1 {name=lNS0d lab=SELL}
C {lab_pin.sym} 3980 0 0 0 {name=lNS0g lab=SN1}
C {lab_pin.sym} 4020 0 0 1 {name=lNS0b lab=VSS}
N 4020 30 4020 50 {}
C {lab_pin.sym} 4020 50 0 1 {name=lNS0s lab=SEL}
T {SELL to SEL while PRESEL1 is low, nmos half; as NL0} 4150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 180 0 0 {name=PS0 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 130 4020 150 {}
C {lab_pin.sym} 4020 130 0 1 {name=lPS0s lab=SEL}
C {lab_pin.sym} 3980 180 0 0 {name=lPS0g lab=PRESEL1}
C {lab_pin.sym} 4020 180 0 1 {name=lPS0b lab=VDD}
N 4020 210 4020 230 {}
C {lab_pin.sym} 4020 230 0 1 {name=lPS0d lab=SELL}
T {pmos half: as PL0} 4150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 360 0 0 {name=NS1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 310 4020 330 {}
C {lab_pin.sym} 4020 310 0 1 {name=lNS1d lab=SELH}
C {lab_pin.sym} 3980 360 0 0 {name=lNS1g lab=PRESEL1}
C {lab_pin.sym} 4020 360 0 1 {name=lNS1b lab=VSS}
N 4020 390 4020 410 {}
C {lab_pin.sym} 4020 410 0 1 {name=lNS1s lab=SEL}
T {SELH to SEL while PRESEL1 is high, nmos half} 4150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 540 0 0 {name=PS1 l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 490 4020 510 {}
C {lab_pin.sym} 4020 490 0 1 {name=lPS1s lab=SEL}
C {lab_pin.sym} 3980 540 0 0 {name=lPS1g lab=SN1}
C {lab_pin.sym} 4020 540 0 1 {name=lPS1b lab=VDD}
N 4020 570 4020 590 {}
C {lab_pin.sym} 4020 590 0 1 {name=lPS1d lab=SELH}
T {pmos half: as PL0} 4150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 720 0 0 {name=RP w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4000 670 4000 690 {}
C {lab_pin.sym} 4000 670 0 1 {name=lRPp lab=SEL}
N 4000 750 4000 770 {}
C {lab_pin.sym} 4000 770 0 1 {name=lRPm lab=PREV}
T {PREV = SEL through one square (1 x 1 um) of rppd: keeps the preset line a net of its own,
so the preset gate's charge is drawn through it and not straight off the window tap} 4150 690 0 0 0.2 0.2 {}

