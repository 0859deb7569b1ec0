v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs_filter: charge-sharing loop filter (after Bazes' sampling phase detector).
CRA and CRB are the sampling capacitors: the own loads of the two pd_amp outputs VA and VB, which hold the sampled voltage.
SHR_A (SHR_B) high connects CRA (CRB) to the control capacitor CC through a CMOS transmission gate, so VCTRL moves a small
step toward the held voltage. PRE high presets VCTRL to PREV. The inverters make the pmos gate drives SAN, SBN, PRN.
Ports (in order): VA, VB sampled amplifier outputs; SHR_A, SHR_B share pulses (from phase_gen); PRE preset (high active);
PREV preset voltage (from bias); VCTRL control voltage to the starve nmos of dl_stage; VDD; VSS.} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -500 -450 0 0 {name=p1 lab=VA}
C {iopin.sym} -500 -410 0 0 {name=p2 lab=VB}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=SHR_A}
C {ipin.sym} -700 -330 0 0 {name=p4 lab=SHR_B}
C {ipin.sym} -700 -290 0 0 {name=p5 lab=PRE}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=PREV}
C {iopin.sym} -500 -210 0 0 {name=p7 lab=VCTRL}
C {iopin.sym} -500 -170 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -130 0 0 {name=p9 lab=VSS}
T {pmos gate drives: SAN, SBN, PRN} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lPI3s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lPI3g lab=SHR_A}
C {lab_pin.sym} 20 0 0 1 {name=lPI3b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lPI3d lab=SAN}
T {SAN = not SHR_A, for the pmos of share gate A; it drives only PSA's 2 um gate,
so small; twice NI3 for equal edges} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=NI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lNI3d lab=SAN}
C {lab_pin.sym} -20 180 0 0 {name=lNI3g lab=SHR_A}
C {lab_pin.sym} 20 180 0 1 {name=lNI3b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lNI3s lab=VSS}
T {pull-down of the SAN inverter: half of PI3} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=PI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lPI4s lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=lPI4g lab=SHR_B}
C {lab_pin.sym} 20 360 0 1 {name=lPI4b lab=VDD}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lPI4d lab=SBN}
T {SBN = not SHR_B, for PSB's gate; as PI3} 150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=NI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {}
C {lab_pin.sym} 20 490 0 1 {name=lNI4d lab=SBN}
C {lab_pin.sym} -20 540 0 0 {name=lNI4g lab=SHR_B}
C {lab_pin.sym} 20 540 0 1 {name=lNI4b lab=VSS}
N 20 570 20 590 {}
C {lab_pin.sym} 20 590 0 1 {name=lNI4s lab=VSS}
T {pull-down of the SBN inverter: as NI3} 150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=PI5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 670 20 690 {}
C {lab_pin.sym} 20 670 0 1 {name=lPI5s lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=lPI5g lab=PRE}
C {lab_pin.sym} 20 720 0 1 {name=lPI5b lab=VDD}
N 20 750 20 770 {}
C {lab_pin.sym} 20 770 0 1 {name=lPI5d lab=PRN}
T {PRN = not PRE, for the preset pmos PP. Eight times the share drivers, so that PP turns off as NP does and
their channel charges cancel on VCTRL} 150 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=NI5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 850 20 870 {}
C {lab_pin.sym} 20 850 0 1 {name=lNI5d lab=PRN}
C {lab_pin.sym} -20 900 0 0 {name=lNI5g lab=PRE}
C {lab_pin.sym} 20 900 0 1 {name=lNI5b lab=VSS}
N 20 930 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=lNI5s lab=VSS}
T {pull-down of the PRN inverter: as NI3} 150 870 0 0 0.2 0.2 {}
T {sampling capacitors (the amplifiers' own loads)} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CRA model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 800 -50 800 -30 {}
C {lab_pin.sym} 800 -50 0 1 {name=lCRAp lab=VA}
N 800 30 800 50 {}
C {lab_pin.sym} 800 50 0 1 {name=lCRAm lab=VSS}
T {sampling capacitor A: 25 um2 (5 x 5 um). It is amplifier A's own load, so with the IAMP current
it sets the ramp slope; the replica load in phase_gen is the same 5 x 5 um cap, so the replica ramps alike} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 180 0 0 {name=CRB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 800 130 800 150 {}
C {lab_pin.sym} 800 130 0 1 {name=lCRBp lab=VB}
N 800 210 800 230 {}
C {lab_pin.sym} 800 230 0 1 {name=lCRBm lab=VSS}
T {sampling capacitor B: as CRA, for the other phase} 950 150 0 0 0.2 0.2 {}
T {share gates: CRA or CRB onto VCTRL} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=NSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -50 0 1 {name=lNSAd lab=VA}
C {lab_pin.sym} 1580 0 0 0 {name=lNSAg lab=SHR_A}
C {lab_pin.sym} 1620 0 0 1 {name=lNSAb lab=VSS}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=lNSAs lab=VCTRL}
T {share gate A, nmos half: joins CRA to VCTRL while SHR_A is high. A full transmission gate (with PSA)
because VCTRL sits mid-rail; small (1 um) so its channel charge and junctions stay small against CRA} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=PSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lPSAs lab=VCTRL}
C {lab_pin.sym} 1580 180 0 0 {name=lPSAg lab=SAN}
C {lab_pin.sym} 1620 180 0 1 {name=lPSAb lab=VDD}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lPSAd lab=VA}
T {share gate A, pmos half: twice NSA's width for a similar on-resistance (hole mobility)} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=NSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 310 1620 330 {}
C {lab_pin.sym} 1620 310 0 1 {name=lNSBd lab=VB}
C {lab_pin.sym} 1580 360 0 0 {name=lNSBg lab=SHR_B}
C {lab_pin.sym} 1620 360 0 1 {name=lNSBb lab=VSS}
N 1620 390 1620 410 {}
C {lab_pin.sym} 1620 410 0 1 {name=lNSBs lab=VCTRL}
T {share gate B, nmos half: as NSA} 1750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 540 0 0 {name=PSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 490 1620 510 {}
C {lab_pin.sym} 1620 490 0 1 {name=lPSBs lab=VCTRL}
C {lab_pin.sym} 1580 540 0 0 {name=lPSBg lab=SBN}
C {lab_pin.sym} 1620 540 0 1 {name=lPSBb lab=VDD}
N 1620 570 1620 590 {}
C {lab_pin.sym} 1620 590 0 1 {name=lPSBd lab=VB}
T {share gate B, pmos half: as PSA} 1750 510 0 0 0.2 0.2 {}
T {control capacitor and preset} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CC model=cap_cmim w=45.6e-6 l=36.5e-6 m=1 spiceprefix=X}
N 2400 -50 2400 -30 {}
C {lab_pin.sym} 2400 -50 0 1 {name=lCCp lab=VCTRL}
N 2400 30 2400 50 {}
C {lab_pin.sym} 2400 50 0 1 {name=lCCm lab=VSS}
T {control capacitor: 45.6 x 36.5 um (about 2.5 pF). With the line's starve gates (about 0.45 pF) it sets
B = CR/(CR + C_T) near 0.0125. The extracted line's gain at VREFL in the band of 200 MHz put the root
below 0 with 36.5 x 36.5 um (B 0.0147); a quarter more keeps it above 0 there and 1 - B(A+1) under
0.75 at ss. It grows along x, so the block keeps its height. A ratio of MIM capacitors, so B holds
over corners} 2550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=NP l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 130 2420 150 {}
C {lab_pin.sym} 2420 130 0 1 {name=lNPd lab=PREV}
C {lab_pin.sym} 2380 180 0 0 {name=lNPg lab=PRE}
C {lab_pin.sym} 2420 180 0 1 {name=lNPb lab=VSS}
N 2420 210 2420 230 {}
C {lab_pin.sym} 2420 230 0 1 {name=lNPs lab=VCTRL}
T {preset gate, nmos half: ties VCTRL to PREV while PRE is high. 16 um in 8 um fingers, so that CC settles on a
new preset within a probe's wait at ss, -40 C and 1.14 V, where both halves conduct weakly at mid-rail; no wider,
because its channel charge steps VCTRL when PRE falls (at most 1.4 mV at 16 um)} 2550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=PP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 310 2420 330 {}
C {lab_pin.sym} 2420 310 0 1 {name=lPPs lab=VCTRL}
C {lab_pin.sym} 2380 360 0 0 {name=lPPg lab=PRN}
C {lab_pin.sym} 2420 360 0 1 {name=lPPb lab=VDD}
N 2420 390 2420 410 {}
C {lab_pin.sym} 2420 410 0 1 {name=lPPd lab=PREV}
T {preset gate, pmos half: as wide as NP, since near VREFL at ss and -40 C the nmos half carries the step} 2550 330 0 0 0.2 0.2 {}
T {share-gate dummies on VCTRL: take back the channel charge of the share gates} 3180 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=NDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -50 3220 -30 {}
C {lab_pin.sym} 3220 -50 0 1 {name=lNDAt lab=VCTRL}
C {lab_pin.sym} 3180 0 0 0 {name=lNDAg lab=SAN}
C {lab_pin.sym} 3220 0 0 1 {name=lNDAb lab=VSS}
N 3220 30 3220 50 {}
C {lab_pin.sym} 3220 50 0 1 {name=lNDAo lab=VCTRL}
T {dummy nmos for share gate A, half NSA, source and drain on VCTRL: as SHR_A opens NSA, SAN closes this one,
so the channel charge NSA takes from VCTRL is given back (an offset dQ/CR on the held level otherwise)} 3350 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 180 0 0 {name=PDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 130 3220 150 {}
C {lab_pin.sym} 3220 130 0 1 {name=lPDAt lab=VCTRL}
C {lab_pin.sym} 3180 180 0 0 {name=lPDAg lab=SHR_A}
C {lab_pin.sym} 3220 180 0 1 {name=lPDAb lab=VDD}
N 3220 210 3220 230 {}
C {lab_pin.sym} 3220 230 0 1 {name=lPDAo lab=VCTRL}
T {dummy pmos for share gate A, half PSA, on VCTRL: switched against PSA} 3350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=NDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 310 3220 330 {}
C {lab_pin.sym} 3220 310 0 1 {name=lNDBt lab=VCTRL}
C {lab_pin.sym} 3180 360 0 0 {name=lNDBg lab=SBN}
C {lab_pin.sym} 3220 360 0 1 {name=lNDBb lab=VSS}
N 3220 390 3220 410 {}
C {lab_pin.sym} 3220 410 0 1 {name=lNDBo lab=VCTRL}
T {dummy nmos for share gate B: as NDA} 3350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 540 0 0 {name=PDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 490 3220 510 {}
C {lab_pin.sym} 3220 490 0 1 {name=lPDBt lab=VCTRL}
C {lab_pin.sym} 3180 540 0 0 {name=lPDBg lab=SHR_B}
C {lab_pin.sym} 3220 540 0 1 {name=lPDBb lab=VDD}
N 3220 570 3220 590 {}
C {lab_pin.sym} 3220 590 0 1 {name=lPDBo lab=VCTRL}
T {dummy pmos for share gate B: as PDA} 3350 510 0 0 0.2 0.2 {}
