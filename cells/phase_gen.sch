v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen: launch re-time, hold edges, share pulses and standby.
Launch: a C2MOS master-slave flop on CLK rising re-times D = Q and not standby, and LAUNCH = D starts the line.
Its clock phases CKN = CLK (two inverters) and CKP = not CLK (transmission gate and inverter) have matched delays, so LAUNCH rises and falls alike.
Hold edges: the replica amplifier outputs RA, RB (loaded here like the data amplifiers' outputs) ramp down from VDD; a high-threshold
inverter and a driver turn that into the falling hold edges TRK_A, TRK_B. Share pulses: SHR_A = nor(TRK_A, QB, ENN), SHR_B = nor(TRK_B, Q, ENN).
Phase gates: PH_A is high from A's hold (TRK_A low while Q is high) until a few gates after the share has closed, PH_B likewise;
each keeps its amplifier's pull-up off while its own share may be on.
Standby: SQ = STBY or not LINE_EN; kit flip-flops re-time SQ on CLK (SB1) and delay it two more cycles (SB3); the line stops at once, sharing resumes two cycles after wake.
Ports (in order): CLK clock (from ref_buf), Q QB divided clock (from div2), STBY standby request, LINE_EN line enable, SHARE_EN share enable,
RA RB replica amplifier outputs, LAUNCH line input, TRK_A TRK_B hold gates, SHR_A SHR_B share pulses (to cs_filter),
PH_A PH_B phase gates (to the amplifiers' PH), VDD, VSS.} -800 -900 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=CLK}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=Q}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=QB}
C {ipin.sym} -700 -330 0 0 {name=p4 lab=STBY}
C {ipin.sym} -700 -250 0 0 {name=p17 lab=LINE_EN}
C {ipin.sym} -700 -290 0 0 {name=p5 lab=SHARE_EN}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=RA}
C {iopin.sym} -500 -210 0 0 {name=p7 lab=RB}
C {opin.sym} -500 -170 0 0 {name=p8 lab=LAUNCH}
C {opin.sym} -500 -130 0 0 {name=p9 lab=TRK_A}
C {opin.sym} -500 -90 0 0 {name=p10 lab=TRK_B}
C {opin.sym} -500 -50 0 0 {name=p11 lab=SHR_A}
C {opin.sym} -500 -10 0 0 {name=p12 lab=SHR_B}
C {opin.sym} -500 110 0 0 {name=p15 lab=PH_A}
C {opin.sym} -500 150 0 0 {name=p16 lab=PH_B}
C {iopin.sym} -500 30 0 0 {name=p13 lab=VDD}
C {iopin.sym} -500 70 0 0 {name=p14 lab=VSS}
T {clock phases for the re-time flop} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lPC1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lPC1g lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=lPC1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lPC1d lab=CK1}
T {CK1 = not CLK: drives only the CKN inverter;
twice NC1 for equal edges} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=NC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lNC1d lab=CK1}
C {lab_pin.sym} -20 180 0 0 {name=lNC1g lab=CLK}
C {lab_pin.sym} 20 180 0 1 {name=lNC1b lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lNC1s lab=VSS}
T {CK1 pull-down: half of PC1} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=PC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lPC2s lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=lPC2g lab=CK1}
C {lab_pin.sym} 20 360 0 1 {name=lPC2b lab=VDD}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lPC2d lab=CKN}
T {CKN = CLK through two inverters: drives PM2 and NS2; as PC1} 150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=NC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {}
C {lab_pin.sym} 20 490 0 1 {name=lNC2d lab=CKN}
C {lab_pin.sym} -20 540 0 0 {name=lNC2g lab=CK1}
C {lab_pin.sym} 20 540 0 1 {name=lNC2b lab=VSS}
N 20 570 20 590 {}
C {lab_pin.sym} 20 590 0 1 {name=lNC2s lab=VSS}
T {CKN pull-down: as NC1} 150 510 0 0 0.2 0.2 {}
T {standby re-time on CLK and the two-cycle share hold-off} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 -20 0 0 {name=lF1c lab=CLK}
C {lab_pin.sym} 810 0 0 0 {name=lF1d lab=SQ}
C {lab_pin.sym} 810 20 0 0 {name=lF1r lab=VDD}
C {lab_pin.sym} 990 -20 0 1 {name=lF1q lab=SB1}
C {lab_pin.sym} 990 0 0 1 {name=lF1qn lab=SB1N}
T {kit flip-flop (drive 1): re-times SQ (standby or line off) on CLK, so the line enable and the share
enable change only at a clock edge; RESET_B tied to VDD (not used)} 1100 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 200 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 180 0 0 {name=lF2c lab=CLK}
C {lab_pin.sym} 810 200 0 0 {name=lF2d lab=SB1}
C {lab_pin.sym} 810 220 0 0 {name=lF2r lab=VDD}
C {lab_pin.sym} 990 180 0 1 {name=lF2q lab=SB2}
C {lab_pin.sym} 990 200 0 1 {name=lF2qn lab=SB2N}
T {kit flip-flop: SB2 = SB1 one CLK later (SB2N left open)} 1100 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 400 0 0 {name=XF3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 380 0 0 {name=lF3c lab=CLK}
C {lab_pin.sym} 810 400 0 0 {name=lF3d lab=SB2}
C {lab_pin.sym} 810 420 0 0 {name=lF3r lab=VDD}
C {lab_pin.sym} 990 380 0 1 {name=lF3q lab=SB3}
C {lab_pin.sym} 990 400 0 1 {name=lF3qn lab=SB3N}
T {kit flip-flop: SB3 = SB1 two CLKs later; SB3N keeps sharing off for the
first two cycles after wake (SB3 left open)} 1100 370 0 0 0.2 0.2 {}
T {line enable: DN = not (Q and not standby)} 1680 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=PD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -50 1720 -30 {}
C {lab_pin.sym} 1720 -50 0 1 {name=lPD1s lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=lPD1g lab=Q}
C {lab_pin.sym} 1720 0 0 1 {name=lPD1b lab=VDD}
N 1720 30 1720 50 {}
C {lab_pin.sym} 1720 50 0 1 {name=lPD1d lab=DN}
T {NAND pull-up on Q: small (0.5 um); the NAND drives only the master's data gates
and has most of a period to settle before the next CLK rise} 1850 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 180 0 0 {name=PD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 130 1720 150 {}
C {lab_pin.sym} 1720 130 0 1 {name=lPD2s lab=VDD}
C {lab_pin.sym} 1680 180 0 0 {name=lPD2g lab=SB1N}
C {lab_pin.sym} 1720 180 0 1 {name=lPD2b lab=VDD}
N 1720 210 1720 230 {}
C {lab_pin.sym} 1720 230 0 1 {name=lPD2d lab=DN}
T {NAND pull-up on SB1N (standby): as PD1} 1850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=ND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 310 1720 330 {}
C {lab_pin.sym} 1720 310 0 1 {name=lND1d lab=DN}
C {lab_pin.sym} 1680 360 0 0 {name=lND1g lab=Q}
C {lab_pin.sym} 1720 360 0 1 {name=lND1b lab=VSS}
N 1720 390 1720 410 {}
C {lab_pin.sym} 1720 410 0 1 {name=lND1s lab=DX}
T {NAND series nmos on Q: 0.5 um, not timing-critical (see PD1)} 1850 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=ND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 490 1720 510 {}
C {lab_pin.sym} 1720 490 0 1 {name=lND2d lab=DX}
C {lab_pin.sym} 1680 540 0 0 {name=lND2g lab=SB1N}
C {lab_pin.sym} 1720 540 0 1 {name=lND2b lab=VSS}
N 1720 570 1720 590 {}
C {lab_pin.sym} 1720 590 0 1 {name=lND2s lab=VSS}
T {NAND series nmos on SB1N: as ND1} 1850 510 0 0 0.2 0.2 {}
T {master, transparent while CLK is low: Y = D} 2480 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=PM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -50 2520 -30 {}
C {lab_pin.sym} 2520 -50 0 1 {name=lPM1s lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=lPM1g lab=DN}
C {lab_pin.sym} 2520 0 0 1 {name=lPM1b lab=VDD}
N 2520 30 2520 50 {}
C {lab_pin.sym} 2520 50 0 1 {name=lPM1d lab=MA}
T {master data pmos: in series with PM2, 1 um each, twice the nmos; the master only
has to settle before CLK rises, so it stays small} 2650 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 180 0 0 {name=PM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 130 2520 150 {}
C {lab_pin.sym} 2520 130 0 1 {name=lPM2s lab=MA}
C {lab_pin.sym} 2480 180 0 0 {name=lPM2g lab=CKN}
C {lab_pin.sym} 2520 180 0 1 {name=lPM2b lab=VDD}
N 2520 210 2520 230 {}
C {lab_pin.sym} 2520 230 0 1 {name=lPM2d lab=Y}
T {master clocked pmos: on while CKN is low (CLK low); as PM1} 2650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=NM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 310 2520 330 {}
C {lab_pin.sym} 2520 310 0 1 {name=lNM2d lab=Y}
C {lab_pin.sym} 2480 360 0 0 {name=lNM2g lab=CKP}
C {lab_pin.sym} 2520 360 0 1 {name=lNM2b lab=VSS}
N 2520 390 2520 410 {}
C {lab_pin.sym} 2520 410 0 1 {name=lNM2s lab=MB}
T {master clocked nmos: on while CKP is high (CLK low); half of PM2} 2650 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 540 0 0 {name=NM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 490 2520 510 {}
C {lab_pin.sym} 2520 490 0 1 {name=lNM1d lab=MB}
C {lab_pin.sym} 2480 540 0 0 {name=lNM1g lab=DN}
C {lab_pin.sym} 2520 540 0 1 {name=lNM1b lab=VSS}
N 2520 570 2520 590 {}
C {lab_pin.sym} 2520 590 0 1 {name=lNM1s lab=VSS}
T {master data nmos: as NM2} 2650 510 0 0 0.2 0.2 {}
T {slave, transparent while CLK is high: X = not Y} 3280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=PS1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3320 -50 3320 -30 {}
C {lab_pin.sym} 3320 -50 0 1 {name=lPS1s lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=lPS1g lab=Y}
C {lab_pin.sym} 3320 0 0 1 {name=lPS1b lab=VDD}
N 3320 30 3320 50 {}
C {lab_pin.sym} 3320 50 0 1 {name=lPS1d lab=SA}
T {slave data pmos: in series with PS2, 2.4 um each, so X rises as fast as the 1 um nmos pair
pulls it down (CLK to LAUNCH is the timed edge)} 3450 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 180 0 0 {name=PS2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3320 130 3320 150 {}
C {lab_pin.sym} 3320 130 0 1 {name=lPS2s lab=SA}
C {lab_pin.sym} 3280 180 0 0 {name=lPS2g lab=CKP}
C {lab_pin.sym} 3320 180 0 1 {name=lPS2b lab=VDD}
N 3320 210 3320 230 {}
C {lab_pin.sym} 3320 230 0 1 {name=lPS2d lab=X}
T {slave clocked pmos: opens when CKP falls; X rises here,
so LAUNCH's falling edge starts from this device} 3450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 360 0 0 {name=NS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 310 3320 330 {}
C {lab_pin.sym} 3320 310 0 1 {name=lNS2d lab=X}
C {lab_pin.sym} 3280 360 0 0 {name=lNS2g lab=CKN}
C {lab_pin.sym} 3320 360 0 1 {name=lNS2b lab=VSS}
N 3320 390 3320 410 {}
C {lab_pin.sym} 3320 410 0 1 {name=lNS2s lab=SB}
T {slave clocked nmos: opens when CKN rises, as CKP falls; X falls here,
so LAUNCH's rising edge starts from this device; half of PS2} 3450 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 540 0 0 {name=NS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 490 3320 510 {}
C {lab_pin.sym} 3320 490 0 1 {name=lNS1d lab=SB}
C {lab_pin.sym} 3280 540 0 0 {name=lNS1g lab=Y}
C {lab_pin.sym} 3320 540 0 1 {name=lNS1b lab=VSS}
N 3320 570 3320 590 {}
C {lab_pin.sym} 3320 590 0 1 {name=lNS1s lab=VSS}
T {slave data nmos: as NS2} 3450 510 0 0 0.2 0.2 {}
T {launch driver: LAUNCH = not X = D} 4080 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 0 0 0 {name=PL1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4120 -50 4120 -30 {}
C {lab_pin.sym} 4120 -50 0 1 {name=lPL1s lab=VDD}
C {lab_pin.sym} 4080 0 0 0 {name=lPL1g lab=X}
C {lab_pin.sym} 4120 0 0 1 {name=lPL1b lab=VDD}
N 4120 30 4120 50 {}
C {lab_pin.sym} 4120 50 0 1 {name=lPL1d lab=LAUNCH}
T {launch pull-up: 3 um against a 1.3 um pull-down, so LAUNCH falls 4-10 ps after it rises;
the first pre-stage answers a sharp falling edge that much faster, and TAP0 keeps its duty} 4250 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 180 0 0 {name=NL1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4120 130 4120 150 {}
C {lab_pin.sym} 4120 130 0 1 {name=lNL1d lab=LAUNCH}
C {lab_pin.sym} 4080 180 0 0 {name=lNL1g lab=X}
C {lab_pin.sym} 4120 180 0 1 {name=lNL1b lab=VSS}
N 4120 210 4120 230 {}
C {lab_pin.sym} 4120 230 0 1 {name=lNL1s lab=VSS}
T {launch pull-down} 4250 150 0 0 0.2 0.2 {}
T {hold edge A: high-threshold inverter on RA, then the gate driver} -20 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=PA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1050 20 1070 {}
C {lab_pin.sym} 20 1050 0 1 {name=lPA1s lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=lPA1g lab=RA}
C {lab_pin.sym} 20 1100 0 1 {name=lPA1b lab=VDD}
N 20 1130 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=lPA1d lab=HA}
T {strong pmos (8 um against a 0.3 um nmos): puts the switching point near 0.9 V, so HA rises
early in the replica ramp and the hold lands with the data ramp near V* (sampler bench: hold_offset_ps)} 150 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=NA1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1230 20 1250 {}
C {lab_pin.sym} 20 1230 0 1 {name=lNA1d lab=HA}
C {lab_pin.sym} -20 1280 0 0 {name=lNA1g lab=RA}
C {lab_pin.sym} 20 1280 0 1 {name=lNA1b lab=VSS}
N 20 1310 20 1330 {}
C {lab_pin.sym} 20 1330 0 1 {name=lNA1s lab=VSS}
T {weak nmos (0.3/0.26 um) of the threshold inverter: holds HA low while RA is near VDD,
and its long channel keeps the switching point high} 150 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=PA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1410 20 1430 {}
C {lab_pin.sym} 20 1410 0 1 {name=lPA3s lab=VDD}
C {lab_pin.sym} -20 1460 0 0 {name=lPA3g lab=HA}
C {lab_pin.sym} 20 1460 0 1 {name=lPA3b lab=VDD}
N 20 1490 20 1510 {}
C {lab_pin.sym} 20 1510 0 1 {name=lPA3d lab=TRK_A}
T {gate driver pull-up: TRK_A = not HA returns high to track again} 150 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=NA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1590 20 1610 {}
C {lab_pin.sym} 20 1590 0 1 {name=lNA3d lab=TRK_A}
C {lab_pin.sym} -20 1640 0 0 {name=lNA3g lab=HA}
C {lab_pin.sym} 20 1640 0 1 {name=lNA3b lab=VSS}
N 20 1670 20 1690 {}
C {lab_pin.sym} 20 1690 0 1 {name=lNA3s lab=VSS}
T {gate driver pull-down: 4 um, twice PA3: the falling TRK_A is the hold edge and must be sharp} 150 1610 0 0 0.2 0.2 {}
T {hold edge B: as A, on RB} 780 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=PB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1050 820 1070 {}
C {lab_pin.sym} 820 1050 0 1 {name=lPB1s lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=lPB1g lab=RB}
C {lab_pin.sym} 820 1100 0 1 {name=lPB1b lab=VDD}
N 820 1130 820 1150 {}
C {lab_pin.sym} 820 1150 0 1 {name=lPB1d lab=HB}
T {strong pmos of the threshold inverter on RB: as PA1} 950 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=NB1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1230 820 1250 {}
C {lab_pin.sym} 820 1230 0 1 {name=lNB1d lab=HB}
C {lab_pin.sym} 780 1280 0 0 {name=lNB1g lab=RB}
C {lab_pin.sym} 820 1280 0 1 {name=lNB1b lab=VSS}
N 820 1310 820 1330 {}
C {lab_pin.sym} 820 1330 0 1 {name=lNB1s lab=VSS}
T {weak nmos of the threshold inverter: as NA1} 950 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1460 0 0 {name=PB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1410 820 1430 {}
C {lab_pin.sym} 820 1410 0 1 {name=lPB3s lab=VDD}
C {lab_pin.sym} 780 1460 0 0 {name=lPB3g lab=HB}
C {lab_pin.sym} 820 1460 0 1 {name=lPB3b lab=VDD}
N 820 1490 820 1510 {}
C {lab_pin.sym} 820 1510 0 1 {name=lPB3d lab=TRK_B}
T {gate driver pull-up for TRK_B: as PA3} 950 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1640 0 0 {name=NB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1590 820 1610 {}
C {lab_pin.sym} 820 1590 0 1 {name=lNB3d lab=TRK_B}
C {lab_pin.sym} 780 1640 0 0 {name=lNB3g lab=HB}
C {lab_pin.sym} 820 1640 0 1 {name=lNB3b lab=VSS}
N 820 1670 820 1690 {}
C {lab_pin.sym} 820 1690 0 1 {name=lNB3s lab=VSS}
T {gate driver pull-down for TRK_B: as NA3} 950 1610 0 0 0.2 0.2 {}
T {replica loads on RA, RB} 1580 950 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1100 0 0 {name=CRA model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
N 1600 1050 1600 1070 {}
C {lab_pin.sym} 1600 1050 0 1 {name=lCRAp lab=RA}
N 1600 1130 1600 1150 {}
C {lab_pin.sym} 1600 1150 0 1 {name=lCRAm lab=VSS}
T {replica load: 1.4 x 1.4 um, a twelfth of the sampling capacitor: the replica ramps about three times
as fast as the data amplifier from the same IAMP, so the threshold inverter fires early in the data ramp
and the hold lands near V* (sampler bench: hold_offset_ps)} 1750 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1280 0 0 {name=CRB model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
N 1600 1230 1600 1250 {}
C {lab_pin.sym} 1600 1230 0 1 {name=lCRBp lab=RB}
N 1600 1310 1600 1330 {}
C {lab_pin.sym} 1600 1330 0 1 {name=lCRBm lab=VSS}
T {replica load on RB: as CRA} 1750 1250 0 0 0.2 0.2 {}
T {share enable: ENN = not (SHARE_EN and SB3N and SB1N)} 2380 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=PE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1050 2420 1070 {}
C {lab_pin.sym} 2420 1050 0 1 {name=lPE1s lab=VDD}
C {lab_pin.sym} 2380 1100 0 0 {name=lPE1g lab=SHARE_EN}
C {lab_pin.sym} 2420 1100 0 1 {name=lPE1b lab=VDD}
N 2420 1130 2420 1150 {}
C {lab_pin.sym} 2420 1150 0 1 {name=lPE1d lab=ENN}
T {NAND3 pull-up on SHARE_EN: 0.5 um, small; ENN changes only with the enables, not every cycle} 2550 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1280 0 0 {name=PE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1230 2420 1250 {}
C {lab_pin.sym} 2420 1230 0 1 {name=lPE2s lab=VDD}
C {lab_pin.sym} 2380 1280 0 0 {name=lPE2g lab=SB3N}
C {lab_pin.sym} 2420 1280 0 1 {name=lPE2b lab=VDD}
N 2420 1310 2420 1330 {}
C {lab_pin.sym} 2420 1330 0 1 {name=lPE2d lab=ENN}
T {NAND3 pull-up on SB3N (standby two cycles ago): as PE1} 2550 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1460 0 0 {name=PE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1410 2420 1430 {}
C {lab_pin.sym} 2420 1410 0 1 {name=lPE3s lab=VDD}
C {lab_pin.sym} 2380 1460 0 0 {name=lPE3g lab=SB1N}
C {lab_pin.sym} 2420 1460 0 1 {name=lPE3b lab=VDD}
N 2420 1490 2420 1510 {}
C {lab_pin.sym} 2420 1510 0 1 {name=lPE3d lab=ENN}
T {NAND3 pull-up on SB1N (standby now): as PE1} 2550 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1640 0 0 {name=NE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1590 2420 1610 {}
C {lab_pin.sym} 2420 1590 0 1 {name=lNE1d lab=ENN}
C {lab_pin.sym} 2380 1640 0 0 {name=lNE1g lab=SHARE_EN}
C {lab_pin.sym} 2420 1640 0 1 {name=lNE1b lab=VSS}
N 2420 1670 2420 1690 {}
C {lab_pin.sym} 2420 1690 0 1 {name=lNE1s lab=E1}
T {NAND3 series nmos on SHARE_EN: 0.5 um; a slow three-high stack is fine for a static enable} 2550 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=NE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1770 2420 1790 {}
C {lab_pin.sym} 2420 1770 0 1 {name=lNE2d lab=E1}
C {lab_pin.sym} 2380 1820 0 0 {name=lNE2g lab=SB3N}
C {lab_pin.sym} 2420 1820 0 1 {name=lNE2b lab=VSS}
N 2420 1850 2420 1870 {}
C {lab_pin.sym} 2420 1870 0 1 {name=lNE2s lab=E2}
T {NAND3 series nmos on SB3N: as NE1} 2550 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=NE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1950 2420 1970 {}
C {lab_pin.sym} 2420 1950 0 1 {name=lNE3d lab=E2}
C {lab_pin.sym} 2380 2000 0 0 {name=lNE3g lab=SB1N}
C {lab_pin.sym} 2420 2000 0 1 {name=lNE3b lab=VSS}
N 2420 2030 2420 2050 {}
C {lab_pin.sym} 2420 2050 0 1 {name=lNE3s lab=VSS}
T {NAND3 series nmos on SB1N: as NE1} 2550 1970 0 0 0.2 0.2 {}
T {SHR_A = nor(TRK_A, QB, ENN): from the hold of A until the divider toggles} 3180 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=PSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 1050 3220 1070 {}
C {lab_pin.sym} 3220 1050 0 1 {name=lPSA1s lab=VDD}
C {lab_pin.sym} 3180 1100 0 0 {name=lPSA1g lab=TRK_A}
C {lab_pin.sym} 3220 1100 0 1 {name=lPSA1b lab=VDD}
N 3220 1130 3220 1150 {}
C {lab_pin.sym} 3220 1150 0 1 {name=lPSA1d lab=SA1}
T {NOR3 pull-up on TRK_A: three pmos in series, each 2 um (four times the nmos), so the
rising SHR_A that starts a share is not left slow by the stack} 3350 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1280 0 0 {name=PSA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 1230 3220 1250 {}
C {lab_pin.sym} 3220 1230 0 1 {name=lPSA2s lab=SA1}
C {lab_pin.sym} 3180 1280 0 0 {name=lPSA2g lab=QB}
C {lab_pin.sym} 3220 1280 0 1 {name=lPSA2b lab=VDD}
N 3220 1310 3220 1330 {}
C {lab_pin.sym} 3220 1330 0 1 {name=lPSA2d lab=SA2}
T {NOR3 pull-up on QB: as PSA1} 3350 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1460 0 0 {name=PSA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 1410 3220 1430 {}
C {lab_pin.sym} 3220 1410 0 1 {name=lPSA3s lab=SA2}
C {lab_pin.sym} 3180 1460 0 0 {name=lPSA3g lab=ENN}
C {lab_pin.sym} 3220 1460 0 1 {name=lPSA3b lab=VDD}
N 3220 1490 3220 1510 {}
C {lab_pin.sym} 3220 1510 0 1 {name=lPSA3d lab=SHR_A}
T {NOR3 pull-up on ENN: as PSA1} 3350 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1640 0 0 {name=NSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 1590 3220 1610 {}
C {lab_pin.sym} 3220 1590 0 1 {name=lNSA1d lab=SHR_A}
C {lab_pin.sym} 3180 1640 0 0 {name=lNSA1g lab=TRK_A}
C {lab_pin.sym} 3220 1640 0 1 {name=lNSA1b lab=VSS}
N 3220 1670 3220 1690 {}
C {lab_pin.sym} 3220 1690 0 1 {name=lNSA1s lab=VSS}
T {NOR3 pull-down on TRK_A: 0.5 um; one alone ends the share, parallel nmos need no upsizing} 3350 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1820 0 0 {name=NSA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 1770 3220 1790 {}
C {lab_pin.sym} 3220 1770 0 1 {name=lNSA2d lab=SHR_A}
C {lab_pin.sym} 3180 1820 0 0 {name=lNSA2g lab=QB}
C {lab_pin.sym} 3220 1820 0 1 {name=lNSA2b lab=VSS}
N 3220 1850 3220 1870 {}
C {lab_pin.sym} 3220 1870 0 1 {name=lNSA2s lab=VSS}
T {NOR3 pull-down on QB: as NSA1} 3350 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2000 0 0 {name=NSA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 1950 3220 1970 {}
C {lab_pin.sym} 3220 1950 0 1 {name=lNSA3d lab=SHR_A}
C {lab_pin.sym} 3180 2000 0 0 {name=lNSA3g lab=ENN}
C {lab_pin.sym} 3220 2000 0 1 {name=lNSA3b lab=VSS}
N 3220 2030 3220 2050 {}
C {lab_pin.sym} 3220 2050 0 1 {name=lNSA3s lab=VSS}
T {NOR3 pull-down on ENN: as NSA1} 3350 1970 0 0 0.2 0.2 {}
T {SHR_B = nor(TRK_B, Q, ENN): likewise for B} 3980 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1100 0 0 {name=PSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 1050 4020 1070 {}
C {lab_pin.sym} 4020 1050 0 1 {name=lPSB1s lab=VDD}
C {lab_pin.sym} 3980 1100 0 0 {name=lPSB1g lab=TRK_B}
C {lab_pin.sym} 4020 1100 0 1 {name=lPSB1b lab=VDD}
N 4020 1130 4020 1150 {}
C {lab_pin.sym} 4020 1150 0 1 {name=lPSB1d lab=SB4}
T {NOR3 pull-up on TRK_B: as PSA1} 4150 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1280 0 0 {name=PSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 1230 4020 1250 {}
C {lab_pin.sym} 4020 1230 0 1 {name=lPSB2s lab=SB4}
C {lab_pin.sym} 3980 1280 0 0 {name=lPSB2g lab=Q}
C {lab_pin.sym} 4020 1280 0 1 {name=lPSB2b lab=VDD}
N 4020 1310 4020 1330 {}
C {lab_pin.sym} 4020 1330 0 1 {name=lPSB2d lab=SB5}
T {NOR3 pull-up on Q: as PSA1} 4150 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1460 0 0 {name=PSB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 1410 4020 1430 {}
C {lab_pin.sym} 4020 1410 0 1 {name=lPSB3s lab=SB5}
C {lab_pin.sym} 3980 1460 0 0 {name=lPSB3g lab=ENN}
C {lab_pin.sym} 4020 1460 0 1 {name=lPSB3b lab=VDD}
N 4020 1490 4020 1510 {}
C {lab_pin.sym} 4020 1510 0 1 {name=lPSB3d lab=SHR_B}
T {NOR3 pull-up on ENN: as PSA1} 4150 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1640 0 0 {name=NSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 1590 4020 1610 {}
C {lab_pin.sym} 4020 1590 0 1 {name=lNSB1d lab=SHR_B}
C {lab_pin.sym} 3980 1640 0 0 {name=lNSB1g lab=TRK_B}
C {lab_pin.sym} 4020 1640 0 1 {name=lNSB1b lab=VSS}
N 4020 1670 4020 1690 {}
C {lab_pin.sym} 4020 1690 0 1 {name=lNSB1s lab=VSS}
T {NOR3 pull-down on TRK_B: as NSA1} 4150 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1820 0 0 {name=NSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 1770 4020 1790 {}
C {lab_pin.sym} 4020 1770 0 1 {name=lNSB2d lab=SHR_B}
C {lab_pin.sym} 3980 1820 0 0 {name=lNSB2g lab=Q}
C {lab_pin.sym} 4020 1820 0 1 {name=lNSB2b lab=VSS}
N 4020 1850 4020 1870 {}
C {lab_pin.sym} 4020 1870 0 1 {name=lNSB2s lab=VSS}
T {NOR3 pull-down on Q: as NSA1} 4150 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2000 0 0 {name=NSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 1950 4020 1970 {}
C {lab_pin.sym} 4020 1950 0 1 {name=lNSB3d lab=SHR_B}
C {lab_pin.sym} 3980 2000 0 0 {name=lNSB3g lab=ENN}
C {lab_pin.sym} 4020 2000 0 1 {name=lNSB3b lab=VSS}
N 4020 2030 4020 2050 {}
C {lab_pin.sym} 4020 2050 0 1 {name=lNSB3s lab=VSS}
T {NOR3 pull-down on ENN: as NSA1} 4150 1970 0 0 0.2 0.2 {}
T {matched slave clock: CKP = not CLK through a transmission gate and an inverter} 4880 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=PT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 -50 4920 -30 {}
C {lab_pin.sym} 4920 -50 0 1 {name=lPTt lab=CLK}
C {lab_pin.sym} 4880 0 0 0 {name=lPTg lab=VSS}
C {lab_pin.sym} 4920 0 0 1 {name=lPTb lab=VDD}
N 4920 30 4920 50 {}
C {lab_pin.sym} 4920 50 0 1 {name=lPTd lab=CKT}
T {transmission gate pmos, always on: stands in for the first inverter of the CKN path
so both phases pass two gates' delay} 5050 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 180 0 0 {name=NT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 130 4920 150 {}
C {lab_pin.sym} 4920 130 0 1 {name=lNTt lab=CKT}
C {lab_pin.sym} 4880 180 0 0 {name=lNTg lab=VDD}
C {lab_pin.sym} 4920 180 0 1 {name=lNTb lab=VSS}
N 4920 210 4920 230 {}
C {lab_pin.sym} 4920 230 0 1 {name=lNTd lab=CLK}
T {transmission gate nmos, always on: half of PT} 5050 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 360 0 0 {name=PC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 310 4920 330 {}
C {lab_pin.sym} 4920 310 0 1 {name=lPC3t lab=VDD}
C {lab_pin.sym} 4880 360 0 0 {name=lPC3g lab=CKT}
C {lab_pin.sym} 4920 360 0 1 {name=lPC3b lab=VDD}
N 4920 390 4920 410 {}
C {lab_pin.sym} 4920 410 0 1 {name=lPC3d lab=CKP}
T {CKP = not CLK: drives PS2 and NM2; as PC2} 5050 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 540 0 0 {name=NC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 490 4920 510 {}
C {lab_pin.sym} 4920 490 0 1 {name=lNC3t lab=CKP}
C {lab_pin.sym} 4880 540 0 0 {name=lNC3g lab=CKT}
C {lab_pin.sym} 4920 540 0 1 {name=lNC3b lab=VSS}
N 4920 570 4920 590 {}
C {lab_pin.sym} 4920 590 0 1 {name=lNC3d lab=VSS}
T {CKP pull-down: as NC2} 5050 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 720 0 0 {name=NDK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 670 4920 690 {}
C {lab_pin.sym} 4920 670 0 1 {name=lNDKt lab=VSS}
C {lab_pin.sym} 4880 720 0 0 {name=lNDKg lab=CKN}
C {lab_pin.sym} 4920 720 0 1 {name=lNDKb lab=VSS}
N 4920 750 4920 770 {}
C {lab_pin.sym} 4920 770 0 1 {name=lNDKd lab=VSS}
T {dummy gate on CKN: with it CKN carries the same gate width as CKP (2.5 um)} 5050 690 0 0 0.2 0.2 {}
T {phase gates: PH_A = HA0 or HA0 delayed, HA0 = nor(TRK_A, QB); PH_B likewise on TRK_B and Q} 4880 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1100 0 0 {name=PHA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 1050 4920 1070 {}
C {lab_pin.sym} 4920 1050 0 1 {name=lPHA1t lab=VDD}
C {lab_pin.sym} 4880 1100 0 0 {name=lPHA1g lab=TRK_A}
C {lab_pin.sym} 4920 1100 0 1 {name=lPHA1b lab=VDD}
N 4920 1130 4920 1150 {}
C {lab_pin.sym} 4920 1150 0 1 {name=lPHA1d lab=HA1}
T {NOR2 pull-up on the hold gate: HA0 rises at the hold and falls when QB rises,
the same instant the share pulse ends} 5050 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1280 0 0 {name=PHA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 1230 4920 1250 {}
C {lab_pin.sym} 4920 1230 0 1 {name=lPHA2t lab=HA1}
C {lab_pin.sym} 4880 1280 0 0 {name=lPHA2g lab=QB}
C {lab_pin.sym} 4920 1280 0 1 {name=lPHA2b lab=VDD}
N 4920 1310 4920 1330 {}
C {lab_pin.sym} 4920 1330 0 1 {name=lPHA2d lab=HA0}
T {NOR2 pull-up on QB} 5050 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1460 0 0 {name=NHA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 1410 4920 1430 {}
C {lab_pin.sym} 4920 1410 0 1 {name=lNHA1t lab=HA0}
C {lab_pin.sym} 4880 1460 0 0 {name=lNHA1g lab=TRK_A}
C {lab_pin.sym} 4920 1460 0 1 {name=lNHA1b lab=VSS}
N 4920 1490 4920 1510 {}
C {lab_pin.sym} 4920 1510 0 1 {name=lNHA1d lab=VSS}
T {NOR2 pull-down on TRK_A} 5050 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1640 0 0 {name=NHA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 1590 4920 1610 {}
C {lab_pin.sym} 4920 1590 0 1 {name=lNHA2t lab=HA0}
C {lab_pin.sym} 4880 1640 0 0 {name=lNHA2g lab=QB}
C {lab_pin.sym} 4920 1640 0 1 {name=lNHA2b lab=VSS}
N 4920 1670 4920 1690 {}
C {lab_pin.sym} 4920 1690 0 1 {name=lNHA2d lab=VSS}
T {NOR2 pull-down on QB} 5050 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1820 0 0 {name=PHA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 1770 4920 1790 {}
C {lab_pin.sym} 4920 1770 0 1 {name=lPHA3t lab=VDD}
C {lab_pin.sym} 4880 1820 0 0 {name=lPHA3g lab=HA0}
C {lab_pin.sym} 4920 1820 0 1 {name=lPHA3b lab=VDD}
N 4920 1850 4920 1870 {}
C {lab_pin.sym} 4920 1870 0 1 {name=lPHA3d lab=GA1}
T {two inverters delay HA0 for the falling edge only (the OR below), so the pull-up turns on
four gates after the share closes, after the share pmos in cs_filter has opened} 5050 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2000 0 0 {name=NHA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 1950 4920 1970 {}
C {lab_pin.sym} 4920 1950 0 1 {name=lNHA3t lab=GA1}
C {lab_pin.sym} 4880 2000 0 0 {name=lNHA3g lab=HA0}
C {lab_pin.sym} 4920 2000 0 1 {name=lNHA3b lab=VSS}
N 4920 2030 4920 2050 {}
C {lab_pin.sym} 4920 2050 0 1 {name=lNHA3d lab=VSS}
T {as PHA3} 5050 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2180 0 0 {name=PHA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 2130 4920 2150 {}
C {lab_pin.sym} 4920 2130 0 1 {name=lPHA4t lab=VDD}
C {lab_pin.sym} 4880 2180 0 0 {name=lPHA4g lab=GA1}
C {lab_pin.sym} 4920 2180 0 1 {name=lPHA4b lab=VDD}
N 4920 2210 4920 2230 {}
C {lab_pin.sym} 4920 2230 0 1 {name=lPHA4d lab=GA2}
T {as PHA3} 5050 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2360 0 0 {name=NHA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 2310 4920 2330 {}
C {lab_pin.sym} 4920 2310 0 1 {name=lNHA4t lab=GA2}
C {lab_pin.sym} 4880 2360 0 0 {name=lNHA4g lab=GA1}
C {lab_pin.sym} 4920 2360 0 1 {name=lNHA4b lab=VSS}
N 4920 2390 4920 2410 {}
C {lab_pin.sym} 4920 2410 0 1 {name=lNHA4d lab=VSS}
T {as PHA3} 5050 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2540 0 0 {name=PHA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 2490 4920 2510 {}
C {lab_pin.sym} 4920 2490 0 1 {name=lPHA5t lab=VDD}
C {lab_pin.sym} 4880 2540 0 0 {name=lPHA5g lab=HA0}
C {lab_pin.sym} 4920 2540 0 1 {name=lPHA5b lab=VDD}
N 4920 2570 4920 2590 {}
C {lab_pin.sym} 4920 2590 0 1 {name=lPHA5d lab=HA2}
T {OR of HA0 and its delayed copy: NOR2 pull-up} 5050 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2720 0 0 {name=PHA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 2670 4920 2690 {}
C {lab_pin.sym} 4920 2670 0 1 {name=lPHA6t lab=HA2}
C {lab_pin.sym} 4880 2720 0 0 {name=lPHA6g lab=GA2}
C {lab_pin.sym} 4920 2720 0 1 {name=lPHA6b lab=VDD}
N 4920 2750 4920 2770 {}
C {lab_pin.sym} 4920 2770 0 1 {name=lPHA6d lab=GA3}
T {as PHA5} 5050 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2900 0 0 {name=NHA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 2850 4920 2870 {}
C {lab_pin.sym} 4920 2850 0 1 {name=lNHA5t lab=GA3}
C {lab_pin.sym} 4880 2900 0 0 {name=lNHA5g lab=HA0}
C {lab_pin.sym} 4920 2900 0 1 {name=lNHA5b lab=VSS}
N 4920 2930 4920 2950 {}
C {lab_pin.sym} 4920 2950 0 1 {name=lNHA5d lab=VSS}
T {NOR2 pull-down} 5050 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3080 0 0 {name=NHA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 3030 4920 3050 {}
C {lab_pin.sym} 4920 3030 0 1 {name=lNHA6t lab=GA3}
C {lab_pin.sym} 4880 3080 0 0 {name=lNHA6g lab=GA2}
C {lab_pin.sym} 4920 3080 0 1 {name=lNHA6b lab=VSS}
N 4920 3110 4920 3130 {}
C {lab_pin.sym} 4920 3130 0 1 {name=lNHA6d lab=VSS}
T {as NHA5} 5050 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 3260 0 0 {name=PHA7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 3210 4920 3230 {}
C {lab_pin.sym} 4920 3210 0 1 {name=lPHA7t lab=VDD}
C {lab_pin.sym} 4880 3260 0 0 {name=lPHA7g lab=GA3}
C {lab_pin.sym} 4920 3260 0 1 {name=lPHA7b lab=VDD}
N 4920 3290 4920 3310 {}
C {lab_pin.sym} 4920 3310 0 1 {name=lPHA7d lab=PH_A}
T {PH_A driver: two amplifiers' phase pmos and the wire} 5050 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3440 0 0 {name=NHA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 3390 4920 3410 {}
C {lab_pin.sym} 4920 3390 0 1 {name=lNHA7t lab=PH_A}
C {lab_pin.sym} 4880 3440 0 0 {name=lNHA7g lab=GA3}
C {lab_pin.sym} 4920 3440 0 1 {name=lNHA7b lab=VSS}
N 4920 3470 4920 3490 {}
C {lab_pin.sym} 4920 3490 0 1 {name=lNHA7d lab=VSS}
T {PH_A driver pull-down} 5050 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1100 0 0 {name=PHB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 1050 5720 1070 {}
C {lab_pin.sym} 5720 1050 0 1 {name=lPHB1t lab=VDD}
C {lab_pin.sym} 5680 1100 0 0 {name=lPHB1g lab=TRK_B}
C {lab_pin.sym} 5720 1100 0 1 {name=lPHB1b lab=VDD}
N 5720 1130 5720 1150 {}
C {lab_pin.sym} 5720 1150 0 1 {name=lPHB1d lab=HB1}
T {as PHA1, on TRK_B} 5850 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1280 0 0 {name=PHB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 1230 5720 1250 {}
C {lab_pin.sym} 5720 1230 0 1 {name=lPHB2t lab=HB1}
C {lab_pin.sym} 5680 1280 0 0 {name=lPHB2g lab=Q}
C {lab_pin.sym} 5720 1280 0 1 {name=lPHB2b lab=VDD}
N 5720 1310 5720 1330 {}
C {lab_pin.sym} 5720 1330 0 1 {name=lPHB2d lab=HB0}
T {as PHA2, on Q} 5850 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1460 0 0 {name=NHB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 1410 5720 1430 {}
C {lab_pin.sym} 5720 1410 0 1 {name=lNHB1t lab=HB0}
C {lab_pin.sym} 5680 1460 0 0 {name=lNHB1g lab=TRK_B}
C {lab_pin.sym} 5720 1460 0 1 {name=lNHB1b lab=VSS}
N 5720 1490 5720 1510 {}
C {lab_pin.sym} 5720 1510 0 1 {name=lNHB1d lab=VSS}
T {as NHA1} 5850 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1640 0 0 {name=NHB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 1590 5720 1610 {}
C {lab_pin.sym} 5720 1590 0 1 {name=lNHB2t lab=HB0}
C {lab_pin.sym} 5680 1640 0 0 {name=lNHB2g lab=Q}
C {lab_pin.sym} 5720 1640 0 1 {name=lNHB2b lab=VSS}
N 5720 1670 5720 1690 {}
C {lab_pin.sym} 5720 1690 0 1 {name=lNHB2d lab=VSS}
T {as NHA2} 5850 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1820 0 0 {name=PHB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 1770 5720 1790 {}
C {lab_pin.sym} 5720 1770 0 1 {name=lPHB3t lab=VDD}
C {lab_pin.sym} 5680 1820 0 0 {name=lPHB3g lab=HB0}
C {lab_pin.sym} 5720 1820 0 1 {name=lPHB3b lab=VDD}
N 5720 1850 5720 1870 {}
C {lab_pin.sym} 5720 1870 0 1 {name=lPHB3d lab=GB1}
T {as PHA3} 5850 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 2000 0 0 {name=NHB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 1950 5720 1970 {}
C {lab_pin.sym} 5720 1950 0 1 {name=lNHB3t lab=GB1}
C {lab_pin.sym} 5680 2000 0 0 {name=lNHB3g lab=HB0}
C {lab_pin.sym} 5720 2000 0 1 {name=lNHB3b lab=VSS}
N 5720 2030 5720 2050 {}
C {lab_pin.sym} 5720 2050 0 1 {name=lNHB3d lab=VSS}
T {as NHA3} 5850 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 2180 0 0 {name=PHB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 2130 5720 2150 {}
C {lab_pin.sym} 5720 2130 0 1 {name=lPHB4t lab=VDD}
C {lab_pin.sym} 5680 2180 0 0 {name=lPHB4g lab=GB1}
C {lab_pin.sym} 5720 2180 0 1 {name=lPHB4b lab=VDD}
N 5720 2210 5720 2230 {}
C {lab_pin.sym} 5720 2230 0 1 {name=lPHB4d lab=GB2}
T {as PHA3} 5850 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 2360 0 0 {name=NHB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 2310 5720 2330 {}
C {lab_pin.sym} 5720 2310 0 1 {name=lNHB4t lab=GB2}
C {lab_pin.sym} 5680 2360 0 0 {name=lNHB4g lab=GB1}
C {lab_pin.sym} 5720 2360 0 1 {name=lNHB4b lab=VSS}
N 5720 2390 5720 2410 {}
C {lab_pin.sym} 5720 2410 0 1 {name=lNHB4d lab=VSS}
T {as PHA3} 5850 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 2540 0 0 {name=PHB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 2490 5720 2510 {}
C {lab_pin.sym} 5720 2490 0 1 {name=lPHB5t lab=VDD}
C {lab_pin.sym} 5680 2540 0 0 {name=lPHB5g lab=HB0}
C {lab_pin.sym} 5720 2540 0 1 {name=lPHB5b lab=VDD}
N 5720 2570 5720 2590 {}
C {lab_pin.sym} 5720 2590 0 1 {name=lPHB5d lab=HB2}
T {as PHA5} 5850 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 2720 0 0 {name=PHB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 2670 5720 2690 {}
C {lab_pin.sym} 5720 2670 0 1 {name=lPHB6t lab=HB2}
C {lab_pin.sym} 5680 2720 0 0 {name=lPHB6g lab=GB2}
C {lab_pin.sym} 5720 2720 0 1 {name=lPHB6b lab=VDD}
N 5720 2750 5720 2770 {}
C {lab_pin.sym} 5720 2770 0 1 {name=lPHB6d lab=GB3}
T {as PHA5} 5850 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 2900 0 0 {name=NHB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 2850 5720 2870 {}
C {lab_pin.sym} 5720 2850 0 1 {name=lNHB5t lab=GB3}
C {lab_pin.sym} 5680 2900 0 0 {name=lNHB5g lab=HB0}
C {lab_pin.sym} 5720 2900 0 1 {name=lNHB5b lab=VSS}
N 5720 2930 5720 2950 {}
C {lab_pin.sym} 5720 2950 0 1 {name=lNHB5d lab=VSS}
T {as NHA5} 5850 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 3080 0 0 {name=NHB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 3030 5720 3050 {}
C {lab_pin.sym} 5720 3030 0 1 {name=lNHB6t lab=GB3}
C {lab_pin.sym} 5680 3080 0 0 {name=lNHB6g lab=GB2}
C {lab_pin.sym} 5720 3080 0 1 {name=lNHB6b lab=VSS}
N 5720 3110 5720 3130 {}
C {lab_pin.sym} 5720 3130 0 1 {name=lNHB6d lab=VSS}
T {as NHA5} 5850 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 3260 0 0 {name=PHB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 3210 5720 3230 {}
C {lab_pin.sym} 5720 3210 0 1 {name=lPHB7t lab=VDD}
C {lab_pin.sym} 5680 3260 0 0 {name=lPHB7g lab=GB3}
C {lab_pin.sym} 5720 3260 0 1 {name=lPHB7b lab=VDD}
N 5720 3290 5720 3310 {}
C {lab_pin.sym} 5720 3310 0 1 {name=lPHB7d lab=PH_B}
T {PH_B driver} 5850 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 3440 0 0 {name=NHB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 3390 5720 3410 {}
C {lab_pin.sym} 5720 3390 0 1 {name=lNHB7t lab=PH_B}
C {lab_pin.sym} 5680 3440 0 0 {name=lNHB7g lab=GB3}
C {lab_pin.sym} 5720 3440 0 1 {name=lNHB7b lab=VSS}
N 5720 3470 5720 3490 {}
C {lab_pin.sym} 5720 3490 0 1 {name=lNHB7d lab=VSS}
T {PH_B driver pull-down} 5850 3410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 900 -300 0 0 {name=XSQ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 -320 0 0 {name=lSQa lab=STBY}
C {lab_pin.sym} 840 -280 0 0 {name=lSQb lab=LINE_EN}
C {lab_pin.sym} 960 -300 0 1 {name=lSQy lab=SQ}
T {kit nand2b (drive 1): SQ = STBY or not LINE_EN, so register standby, the out-of-range
states and CTRL.EN = 0 stop the line and the shares as the STBY pin does; settles within a period} 1100 -330 0 0 0.2 0.2 {}
