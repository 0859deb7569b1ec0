v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dl_stage: one stage of the eight-stage current-starved delay line.
Two starved inverters in series (IN -> M -> OUT), so every stage delay holds one falling edge, timed by an nmos
starve device on VCTRL (the loop's control), and one rising edge, timed by a pmos starve device on the fixed VBP.
Each node carries a 6-bit binary cap_cmim band bank whose bottom plates are switched to VSS
by B0..B5. M also carries two dummy copies of the tap buffers on OUT, so both half-stages see the same load.
Ports (in order): IN line input, OUT line output (next stage and taps), VCTRL nmos starve bias (from cs_filter),
VBP pmos starve bias (from bias), B0 .. B5 band select (B5 the largest), VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -410 0 0 {name=p2 lab=OUT}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -700 -330 0 0 {name=p4 lab=VBP}
C {ipin.sym} -700 -290 0 0 {name=p5 lab=B0}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=B1}
C {ipin.sym} -700 -210 0 0 {name=p7 lab=B2}
C {ipin.sym} -700 -170 0 0 {name=p8 lab=B3}
C {ipin.sym} -700 -130 0 0 {name=p11 lab=B4}
C {ipin.sym} -700 -90 0 0 {name=p12 lab=B5}
C {iopin.sym} -500 -50 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -10 0 0 {name=p10 lab=VSS}
T {first starved inverter: IN -> M} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P2 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP2s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP2g lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=lP2b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP2d lab=P1}
T {starve pmos: its current, set by the fixed VBP, times M's rising edge.
Same 0.5 um length as the bias diode PB (1/0.5 um), so it carries forty times that branch's current.
40 um (16 um before the 6-bit bank) shortens the rising edge, so VCTRL owns more of the delay:
band 0's tuning ratio at ff is 1.17 at 24 um and 1.20 at 40 um, and the band overlap at ff needs it;
the long channel gives output resistance and less mismatch} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=P1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lP1s lab=P1}
C {lab_pin.sym} -20 180 0 0 {name=lP1g lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=lP1b lab=VDD}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lP1d lab=M}
T {switching pmos: a minimum-length switch in series with the starve device P2;
twice N1's width for the hole mobility} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lN1d lab=M}
C {lab_pin.sym} -20 360 0 0 {name=lN1g lab=IN}
C {lab_pin.sym} 20 360 0 1 {name=lN1b lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lN1s lab=N1}
T {switching nmos: a minimum-length switch in series with the starve device N2;
its gate, with P1's, is the load this stage puts on the previous one} 150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=N2 l=0.457u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {}
C {lab_pin.sym} 20 490 0 1 {name=lN2d lab=N1}
C {lab_pin.sym} -20 540 0 0 {name=lN2g lab=VCTRL}
C {lab_pin.sym} 20 540 0 1 {name=lN2b lab=VSS}
N 20 570 20 590 {}
C {lab_pin.sym} 20 590 0 1 {name=lN2s lab=VSS}
T {starve nmos: VCTRL sets its current and so M's falling edge, the delay the loop tunes.
5.5 x 0.457 um: 20 % more current than 5 x 0.5 um in the same 2.5 um2 of gate, so the gate load and the
tunnelling on VCTRL stay as they were while the line gives back the delay that the bank's bottom plates
add (line bench, clean-clone run of a3885ae: band 0 at ss at the window's fast edge 2.17 ns, top band at
ff 5.30 ns); long for output
resistance. More W/L costs the overlap at ff (10.4 % of bands 0 and 1 at 5.6 x 0.45 um)} 150 510 0 0 0.2 0.2 {}
T {load on M: band bank} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 180 0 0 {name=C10 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
N 800 130 800 150 {}
C {lab_pin.sym} 800 130 0 1 {name=lC10p lab=M}
N 800 210 800 230 {}
C {lab_pin.sym} 800 230 0 1 {name=lC10m lab=K10}
T {band bit 0: 2.17 fF, the smallest cap_cmim (1.15 x 1.15 um, over the 1.30 um2 minimum area).
Sides are set so that area and perimeter together give 2.17 fF times 1:2:4:8:16:32} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=C11 model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
N 800 310 800 330 {}
C {lab_pin.sym} 800 310 0 1 {name=lC11p lab=M}
N 800 390 800 410 {}
C {lab_pin.sym} 800 410 0 1 {name=lC11m lab=K11}
T {band bit 1: 4.35 fF (1.65 x 1.65 um), 2 times bit 0} 950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 540 0 0 {name=C12 model=cap_cmim w=2.35e-6 l=2.35e-6 m=1 spiceprefix=X}
N 800 490 800 510 {}
C {lab_pin.sym} 800 490 0 1 {name=lC12p lab=M}
N 800 570 800 590 {}
C {lab_pin.sym} 800 590 0 1 {name=lC12m lab=K12}
T {band bit 2: 8.66 fF (2.35 x 2.35 um), 4 times bit 0} 950 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=C13 model=cap_cmim w=3.35e-6 l=3.35e-6 m=1 spiceprefix=X}
N 800 670 800 690 {}
C {lab_pin.sym} 800 670 0 1 {name=lC13p lab=M}
N 800 750 800 770 {}
C {lab_pin.sym} 800 770 0 1 {name=lC13m lab=K13}
T {band bit 3: 17.37 fF (3.35 x 3.35 um), 8 times bit 0} 950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C14 model=cap_cmim w=4.76e-6 l=4.76e-6 m=1 spiceprefix=X}
N 800 850 800 870 {}
C {lab_pin.sym} 800 850 0 1 {name=lC14p lab=M}
N 800 930 800 950 {}
C {lab_pin.sym} 800 950 0 1 {name=lC14m lab=K14}
T {band bit 4: 34.75 fF (4.76 x 4.76 um), 16 times bit 0} 950 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1080 0 0 {name=C15 model=cap_cmim w=6.75e-6 l=6.75e-6 m=1 spiceprefix=X}
N 800 1030 800 1050 {}
C {lab_pin.sym} 800 1030 0 1 {name=lC15p lab=M}
N 800 1110 800 1130 {}
C {lab_pin.sym} 800 1130 0 1 {name=lC15m lab=K15}
T {band bit 5: 69.42 fF (6.75 x 6.75 um), 32 times bit 0} 950 1050 0 0 0.2 0.2 {}
T {band switches on M's bank} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=S10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lS10d lab=K10}
C {lab_pin.sym} 1580 180 0 0 {name=lS10g lab=B0}
C {lab_pin.sym} 1620 180 0 1 {name=lS10b lab=VSS}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lS10m lab=VSS}
T {bit-0 switch on the cap's bottom (MINUS) plate: source at VSS, so B0's full swing drives it.
Minimum width: an off switch leaves its drain junction in series with the cap on the node,
and band 0 must stay fast at ss. From bit 1 up the widths double with the caps
(0.15 / 0.3 / 0.6 / 1.2 / 2.4 um), so bits 1 to 5 share one switch time constant} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=S11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 310 1620 330 {}
C {lab_pin.sym} 1620 310 0 1 {name=lS11d lab=K11}
C {lab_pin.sym} 1580 360 0 0 {name=lS11g lab=B1}
C {lab_pin.sym} 1620 360 0 1 {name=lS11b lab=VSS}
N 1620 390 1620 410 {}
C {lab_pin.sym} 1620 410 0 1 {name=lS11m lab=VSS}
T {bit-1 switch: 0.15 um} 1750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=S12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 490 1620 510 {}
C {lab_pin.sym} 1620 490 0 1 {name=lS12d lab=K12}
C {lab_pin.sym} 1580 540 0 0 {name=lS12g lab=B2}
C {lab_pin.sym} 1620 540 0 1 {name=lS12b lab=VSS}
N 1620 570 1620 590 {}
C {lab_pin.sym} 1620 590 0 1 {name=lS12m lab=VSS}
T {bit-2 switch: 0.3 um} 1750 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=S13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 670 1620 690 {}
C {lab_pin.sym} 1620 670 0 1 {name=lS13d lab=K13}
C {lab_pin.sym} 1580 720 0 0 {name=lS13g lab=B3}
C {lab_pin.sym} 1620 720 0 1 {name=lS13b lab=VSS}
N 1620 750 1620 770 {}
C {lab_pin.sym} 1620 770 0 1 {name=lS13m lab=VSS}
T {bit-3 switch: 0.6 um} 1750 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=S14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 850 1620 870 {}
C {lab_pin.sym} 1620 850 0 1 {name=lS14d lab=K14}
C {lab_pin.sym} 1580 900 0 0 {name=lS14g lab=B4}
C {lab_pin.sym} 1620 900 0 1 {name=lS14b lab=VSS}
N 1620 930 1620 950 {}
C {lab_pin.sym} 1620 950 0 1 {name=lS14m lab=VSS}
T {bit-4 switch: 1.2 um} 1750 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=S15 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1030 1620 1050 {}
C {lab_pin.sym} 1620 1030 0 1 {name=lS15d lab=K15}
C {lab_pin.sym} 1580 1080 0 0 {name=lS15g lab=B5}
C {lab_pin.sym} 1620 1080 0 1 {name=lS15b lab=VSS}
N 1620 1110 1620 1130 {}
C {lab_pin.sym} 1620 1130 0 1 {name=lS15m lab=VSS}
T {bit-5 switch: 2.4 um} 1750 1050 0 0 0.2 0.2 {}
T {dummy load on M (copies of tap_buf, outputs open)} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=PD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -50 0 1 {name=lPD1s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=lPD1g lab=M}
C {lab_pin.sym} 2420 0 0 1 {name=lPD1b lab=VDD}
N 2420 30 2420 50 {}
C {lab_pin.sym} 2420 50 0 1 {name=lPD1d lab=DM1}
T {dummy pmos: the size of tap_buf's input pmos (0.6 um), so M sees the gate
load a tap buffer puts on OUT; its output DM1 drives the dummy's output stage} 2550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=ND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 130 2420 150 {}
C {lab_pin.sym} 2420 130 0 1 {name=lND1d lab=DM1}
C {lab_pin.sym} 2380 180 0 0 {name=lND1g lab=M}
C {lab_pin.sym} 2420 180 0 1 {name=lND1b lab=VSS}
N 2420 210 2420 230 {}
C {lab_pin.sym} 2420 230 0 1 {name=lND1s lab=VSS}
T {dummy nmos: the size of tap_buf's input nmos (0.3 um); a real inverter rather than a gate cap,
so the load switches (Miller effect included) as the tap buffer's does} 2550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=PD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 310 2420 330 {}
C {lab_pin.sym} 2420 310 0 1 {name=lPD2s lab=VDD}
C {lab_pin.sym} 2380 360 0 0 {name=lPD2g lab=M}
C {lab_pin.sym} 2420 360 0 1 {name=lPD2b lab=VDD}
N 2420 390 2420 410 {}
C {lab_pin.sym} 2420 410 0 1 {name=lPD2d lab=DM2}
T {second dummy pmos: as PD1; one dummy per tap buffer on OUT (TAPn and ITAPn)} 2550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=ND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 490 2420 510 {}
C {lab_pin.sym} 2420 490 0 1 {name=lND2d lab=DM2}
C {lab_pin.sym} 2380 540 0 0 {name=lND2g lab=M}
C {lab_pin.sym} 2420 540 0 1 {name=lND2b lab=VSS}
N 2420 570 2420 590 {}
C {lab_pin.sym} 2420 590 0 1 {name=lND2s lab=VSS}
T {second dummy nmos: as ND1} 2550 510 0 0 0.2 0.2 {}
T {second starved inverter: M -> OUT (same sizes as the first)} 3180 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=P4 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -50 3220 -30 {}
C {lab_pin.sym} 3220 -50 0 1 {name=lP4s lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=lP4g lab=VBP}
C {lab_pin.sym} 3220 0 0 1 {name=lP4b lab=VDD}
N 3220 30 3220 50 {}
C {lab_pin.sym} 3220 50 0 1 {name=lP4d lab=P3}
T {starve pmos: as P2 (40 um); times OUT's rising edge from the fixed VBP} 3350 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 180 0 0 {name=P3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 130 3220 150 {}
C {lab_pin.sym} 3220 130 0 1 {name=lP3s lab=P3}
C {lab_pin.sym} 3180 180 0 0 {name=lP3g lab=M}
C {lab_pin.sym} 3220 180 0 1 {name=lP3b lab=VDD}
N 3220 210 3220 230 {}
C {lab_pin.sym} 3220 230 0 1 {name=lP3d lab=OUT}
T {switching pmos: as P1, so M carries the same gate load as the next stage puts on OUT} 3350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=N3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 310 3220 330 {}
C {lab_pin.sym} 3220 310 0 1 {name=lN3d lab=OUT}
C {lab_pin.sym} 3180 360 0 0 {name=lN3g lab=M}
C {lab_pin.sym} 3220 360 0 1 {name=lN3b lab=VSS}
N 3220 390 3220 410 {}
C {lab_pin.sym} 3220 410 0 1 {name=lN3s lab=N3}
T {switching nmos: as N1} 3350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 540 0 0 {name=N4 l=0.457u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 490 3220 510 {}
C {lab_pin.sym} 3220 490 0 1 {name=lN4d lab=N3}
C {lab_pin.sym} 3180 540 0 0 {name=lN4g lab=VCTRL}
C {lab_pin.sym} 3220 540 0 1 {name=lN4b lab=VSS}
N 3220 570 3220 590 {}
C {lab_pin.sym} 3220 590 0 1 {name=lN4s lab=VSS}
T {starve nmos: as N2; VCTRL times OUT's falling edge} 3350 510 0 0 0.2 0.2 {}
T {load on OUT: band bank} 3980 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4000 180 0 0 {name=C20 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
N 4000 130 4000 150 {}
C {lab_pin.sym} 4000 130 0 1 {name=lC20p lab=OUT}
N 4000 210 4000 230 {}
C {lab_pin.sym} 4000 230 0 1 {name=lC20m lab=K20}
T {band bit 0: as C10} 4150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 360 0 0 {name=C21 model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
N 4000 310 4000 330 {}
C {lab_pin.sym} 4000 310 0 1 {name=lC21p lab=OUT}
N 4000 390 4000 410 {}
C {lab_pin.sym} 4000 410 0 1 {name=lC21m lab=K21}
T {band bit 1: as C11} 4150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 540 0 0 {name=C22 model=cap_cmim w=2.35e-6 l=2.35e-6 m=1 spiceprefix=X}
N 4000 490 4000 510 {}
C {lab_pin.sym} 4000 490 0 1 {name=lC22p lab=OUT}
N 4000 570 4000 590 {}
C {lab_pin.sym} 4000 590 0 1 {name=lC22m lab=K22}
T {band bit 2: as C12} 4150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 720 0 0 {name=C23 model=cap_cmim w=3.35e-6 l=3.35e-6 m=1 spiceprefix=X}
N 4000 670 4000 690 {}
C {lab_pin.sym} 4000 670 0 1 {name=lC23p lab=OUT}
N 4000 750 4000 770 {}
C {lab_pin.sym} 4000 770 0 1 {name=lC23m lab=K23}
T {band bit 3: as C13} 4150 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 900 0 0 {name=C24 model=cap_cmim w=4.76e-6 l=4.76e-6 m=1 spiceprefix=X}
N 4000 850 4000 870 {}
C {lab_pin.sym} 4000 850 0 1 {name=lC24p lab=OUT}
N 4000 930 4000 950 {}
C {lab_pin.sym} 4000 950 0 1 {name=lC24m lab=K24}
T {band bit 4: as C14} 4150 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1080 0 0 {name=C25 model=cap_cmim w=6.75e-6 l=6.75e-6 m=1 spiceprefix=X}
N 4000 1030 4000 1050 {}
C {lab_pin.sym} 4000 1030 0 1 {name=lC25p lab=OUT}
N 4000 1110 4000 1130 {}
C {lab_pin.sym} 4000 1130 0 1 {name=lC25m lab=K25}
T {band bit 5: as C15} 4150 1050 0 0 0.2 0.2 {}
T {band switches on OUT's bank} 4780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 180 0 0 {name=S20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 130 4820 150 {}
C {lab_pin.sym} 4820 130 0 1 {name=lS20d lab=K20}
C {lab_pin.sym} 4780 180 0 0 {name=lS20g lab=B0}
C {lab_pin.sym} 4820 180 0 1 {name=lS20b lab=VSS}
N 4820 210 4820 230 {}
C {lab_pin.sym} 4820 230 0 1 {name=lS20m lab=VSS}
T {bit-0 switch: as S10} 4950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 360 0 0 {name=S21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 310 4820 330 {}
C {lab_pin.sym} 4820 310 0 1 {name=lS21d lab=K21}
C {lab_pin.sym} 4780 360 0 0 {name=lS21g lab=B1}
C {lab_pin.sym} 4820 360 0 1 {name=lS21b lab=VSS}
N 4820 390 4820 410 {}
C {lab_pin.sym} 4820 410 0 1 {name=lS21m lab=VSS}
T {bit-1 switch: as S11} 4950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 540 0 0 {name=S22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 490 4820 510 {}
C {lab_pin.sym} 4820 490 0 1 {name=lS22d lab=K22}
C {lab_pin.sym} 4780 540 0 0 {name=lS22g lab=B2}
C {lab_pin.sym} 4820 540 0 1 {name=lS22b lab=VSS}
N 4820 570 4820 590 {}
C {lab_pin.sym} 4820 590 0 1 {name=lS22m lab=VSS}
T {bit-2 switch: as S12} 4950 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 720 0 0 {name=S23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 670 4820 690 {}
C {lab_pin.sym} 4820 670 0 1 {name=lS23d lab=K23}
C {lab_pin.sym} 4780 720 0 0 {name=lS23g lab=B3}
C {lab_pin.sym} 4820 720 0 1 {name=lS23b lab=VSS}
N 4820 750 4820 770 {}
C {lab_pin.sym} 4820 770 0 1 {name=lS23m lab=VSS}
T {bit-3 switch: as S13} 4950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=S24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 850 4820 870 {}
C {lab_pin.sym} 4820 850 0 1 {name=lS24d lab=K24}
C {lab_pin.sym} 4780 900 0 0 {name=lS24g lab=B4}
C {lab_pin.sym} 4820 900 0 1 {name=lS24b lab=VSS}
N 4820 930 4820 950 {}
C {lab_pin.sym} 4820 950 0 1 {name=lS24m lab=VSS}
T {bit-4 switch: as S14} 4950 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1080 0 0 {name=S25 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 1030 4820 1050 {}
C {lab_pin.sym} 4820 1030 0 1 {name=lS25d lab=K25}
C {lab_pin.sym} 4780 1080 0 0 {name=lS25g lab=B5}
C {lab_pin.sym} 4820 1080 0 1 {name=lS25b lab=VSS}
N 4820 1110 4820 1130 {}
C {lab_pin.sym} 4820 1130 0 1 {name=lS25m lab=VSS}
T {bit-5 switch: as S15} 4950 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=PD1B l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 670 2420 690 {}
C {lab_pin.sym} 2420 670 0 1 {name=lPD1Bt lab=VDD}
C {lab_pin.sym} 2380 720 0 0 {name=lPD1Bg lab=DM1}
C {lab_pin.sym} 2420 720 0 1 {name=lPD1Bb lab=VDD}
N 2420 750 2420 770 {}
C {lab_pin.sym} 2420 770 0 1 {name=lPD1Bo lab=DO1}
T {dummy output pmos: 3.2 um, a third wider than tap_buf's output pmos, so that the dummy's first stage
loads as a tap buffer's does: a tap buffer's output stage drives the TAP line and this one drives nothing.
With the first stage alone M carried about 1 fF more than OUT (line alone, tt, band 11: rise 4.4 ps
slower than fall); with 3.2/1.6 um the closed loop's A/B split at ss fell from 9.8 to 8.0 ps (400 MHz)} 2550 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=ND1B l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 850 2420 870 {}
C {lab_pin.sym} 2420 850 0 1 {name=lND1Bt lab=DO1}
C {lab_pin.sym} 2380 900 0 0 {name=lND1Bg lab=DM1}
C {lab_pin.sym} 2420 900 0 1 {name=lND1Bb lab=VSS}
N 2420 930 2420 950 {}
C {lab_pin.sym} 2420 950 0 1 {name=lND1Bo lab=VSS}
T {dummy output nmos: 1.6 um, half of PD1B} 2550 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1080 0 0 {name=PD2B l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1030 2420 1050 {}
C {lab_pin.sym} 2420 1030 0 1 {name=lPD2Bt lab=VDD}
C {lab_pin.sym} 2380 1080 0 0 {name=lPD2Bg lab=DM2}
C {lab_pin.sym} 2420 1080 0 1 {name=lPD2Bb lab=VDD}
N 2420 1110 2420 1130 {}
C {lab_pin.sym} 2420 1130 0 1 {name=lPD2Bo lab=DO2}
T {second dummy's output pmos: as PD1B} 2550 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1260 0 0 {name=ND2B l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1210 2420 1230 {}
C {lab_pin.sym} 2420 1210 0 1 {name=lND2Bt lab=DO2}
C {lab_pin.sym} 2380 1260 0 0 {name=lND2Bg lab=DM2}
C {lab_pin.sym} 2420 1260 0 1 {name=lND2Bb lab=VSS}
N 2420 1290 2420 1310 {}
C {lab_pin.sym} 2420 1310 0 1 {name=lND2Bo lab=VSS}
T {second dummy's output nmos: as ND1B} 2550 1230 0 0 0.2 0.2 {}
