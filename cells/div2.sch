v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-two on the rising CLK edge, reset to Q = 0; Q is fed back as D.
Stage 1 (open while CLK is low) makes X = not Q; stage 2 precharges Y while CLK is low and evaluates Y = not X on CLK high;
stage 3 makes QN = not Y while CLK is high; two inverters give QB = not QN and Q = QN. So Q toggles on every rising edge.
Weak long-channel keepers hold the dynamic nodes QN, Y and X, so a stopped clock leaves the state in place.
RST_N low opens the foot NE of the evaluate stack, pulls Y high (PR) and QN low (NR), so Q = 0;
no clocked device then drives against PR or NR while the clock runs.
Ports (in order): CLK clock (from ref_buf), RST_N reset (low active), Q, QB divided clock and complement, VDD, VSS.} -800 -800 0 0 0.3 0.3 {}
C {ipin.sym} -700 -450 0 0 {name=p1 lab=CLK}
C {ipin.sym} -700 -410 0 0 {name=p2 lab=RST_N}
C {opin.sym} -500 -370 0 0 {name=p3 lab=Q}
C {opin.sym} -500 -330 0 0 {name=p4 lab=QB}
C {iopin.sym} -500 -290 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
T {stage 1: X = not D (D = Q) while CLK low} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -50 0 1 {name=lP1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lP1g lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=lP1b lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=lP1d lab=A}
T {data pmos of stage 1: in series with the clocked P2, so each is twice N1's width;
stage 1 has the whole low half of CLK to settle, so the sizes stay near minimum} 150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 130 20 150 {}
C {lab_pin.sym} 20 130 0 1 {name=lP2s lab=A}
C {lab_pin.sym} -20 180 0 0 {name=lP2g lab=CLK}
C {lab_pin.sym} 20 180 0 1 {name=lP2b lab=VDD}
N 20 210 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=lP2d lab=X}
T {clocked pmos of stage 1: lets X rise only while CLK is low; as P1} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 330 {}
C {lab_pin.sym} 20 310 0 1 {name=lN1d lab=X}
C {lab_pin.sym} -20 360 0 0 {name=lN1g lab=Q}
C {lab_pin.sym} 20 360 0 1 {name=lN1b lab=VSS}
N 20 390 20 410 {}
C {lab_pin.sym} 20 410 0 1 {name=lN1s lab=VSS}
T {data nmos of stage 1, unclocked as in the usual TSPC first stage: while CLK is high X can only fall,
which cannot discharge Y wrongly} 150 330 0 0 0.2 0.2 {}
T {stage 2: Y precharged while CLK low, Y = not X on CLK high} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -50 820 -30 {}
C {lab_pin.sym} 820 -50 0 1 {name=lP3s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lP3g lab=CLK}
C {lab_pin.sym} 820 0 0 1 {name=lP3b lab=VDD}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=lP3d lab=Y}
T {precharge pmos: pulls Y high while CLK is low; one pmos alone, so 1 um suffices
for the low half of the clock} 950 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 130 820 150 {}
C {lab_pin.sym} 820 130 0 1 {name=lN2d lab=Y}
C {lab_pin.sym} 780 180 0 0 {name=lN2g lab=X}
C {lab_pin.sym} 820 180 0 1 {name=lN2b lab=VSS}
N 820 210 820 230 {}
C {lab_pin.sym} 820 230 0 1 {name=lN2s lab=B}
T {evaluate nmos: discharges Y on CLK high when X is high; in a three-high stack with N3 and NE;
1 um, as N3; must overpower the keeper PK2} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 310 820 330 {}
C {lab_pin.sym} 820 310 0 1 {name=lN3d lab=B}
C {lab_pin.sym} 780 360 0 0 {name=lN3g lab=CLK}
C {lab_pin.sym} 820 360 0 1 {name=lN3b lab=VSS}
N 820 390 820 410 {}
C {lab_pin.sym} 820 410 0 1 {name=lN3s lab=E}
T {clocked nmos: stage 2 evaluates only while CLK is high; as N2} 950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=NE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 490 820 510 {}
C {lab_pin.sym} 820 490 0 1 {name=lNEd lab=E}
C {lab_pin.sym} 780 540 0 0 {name=lNEg lab=RST_N}
C {lab_pin.sym} 820 540 0 1 {name=lNEb lab=VSS}
N 820 570 820 590 {}
C {lab_pin.sym} 820 590 0 1 {name=lNEs lab=VSS}
T {reset foot: RST_N low cuts the evaluate stack, so CLK high can no longer drag Y down against PR
and the reset holds without a ratio. Its gate is static, so it is twice N2's width to keep the
three-high stack about as fast as the old two-high one; it adds only gate load on RST_N} 950 510 0 0 0.2 0.2 {}
T {stage 3: QN = not Y while CLK high} 1580 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=P4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -50 0 1 {name=lP4s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lP4g lab=Y}
C {lab_pin.sym} 1620 0 0 1 {name=lP4b lab=VDD}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=lP4d lab=QN}
T {stage 3 pull-up: QN rises only after Y has fallen, a gate later than its fall through N4,
so this pmos is the widest in the latch (1.5 um); it also overpowers the keeper NK1} 1750 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 130 1620 150 {}
C {lab_pin.sym} 1620 130 0 1 {name=lN4d lab=QN}
C {lab_pin.sym} 1580 180 0 0 {name=lN4g lab=CLK}
C {lab_pin.sym} 1620 180 0 1 {name=lN4b lab=VSS}
N 1620 210 1620 230 {}
C {lab_pin.sym} 1620 230 0 1 {name=lN4s lab=C}
T {clocked nmos of stage 3: QN may fall only while CLK is high; two-high stack with N5, 1 um each} 1750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=N5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 310 1620 330 {}
C {lab_pin.sym} 1620 310 0 1 {name=lN5d lab=C}
C {lab_pin.sym} 1580 360 0 0 {name=lN5g lab=Y}
C {lab_pin.sym} 1620 360 0 1 {name=lN5b lab=VSS}
N 1620 390 1620 410 {}
C {lab_pin.sym} 1620 410 0 1 {name=lN5s lab=VSS}
T {data nmos of stage 3: pulls QN low when Y stays high; as N4; overpowers the keeper PK1} 1750 330 0 0 0.2 0.2 {}
T {outputs: QB = not QN, Q = not QB} 2380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=P6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -50 0 1 {name=lP6s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=lP6g lab=QN}
C {lab_pin.sym} 2420 0 0 1 {name=lP6b lab=VDD}
N 2420 30 2420 50 {}
C {lab_pin.sym} 2420 50 0 1 {name=lP6d lab=QB}
T {QB pull-up: drives QB out, P7/N7 and the keepers' gates; twice N6 for equal rise and fall} 2550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=N6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 130 2420 150 {}
C {lab_pin.sym} 2420 130 0 1 {name=lN6d lab=QB}
C {lab_pin.sym} 2380 180 0 0 {name=lN6g lab=QN}
C {lab_pin.sym} 2420 180 0 1 {name=lN6b lab=VSS}
N 2420 210 2420 230 {}
C {lab_pin.sym} 2420 230 0 1 {name=lN6s lab=VSS}
T {QB pull-down: 1 um, half of P6} 2550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=P7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 310 2420 330 {}
C {lab_pin.sym} 2420 310 0 1 {name=lP7s lab=VDD}
C {lab_pin.sym} 2380 360 0 0 {name=lP7g lab=QB}
C {lab_pin.sym} 2420 360 0 1 {name=lP7b lab=VDD}
N 2420 390 2420 410 {}
C {lab_pin.sym} 2420 410 0 1 {name=lP7d lab=Q}
T {Q pull-up: drives Q out and stage 1's gates (P1, N1); twice N7 for equal rise and fall;
the same as P6 so Q and QB have the same drive} 2550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=N7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 490 2420 510 {}
C {lab_pin.sym} 2420 490 0 1 {name=lN7d lab=Q}
C {lab_pin.sym} 2380 540 0 0 {name=lN7g lab=QB}
C {lab_pin.sym} 2420 540 0 1 {name=lN7b lab=VSS}
N 2420 570 2420 590 {}
C {lab_pin.sym} 2420 590 0 1 {name=lN7s lab=VSS}
T {Q pull-down: as N6} 2550 510 0 0 0.2 0.2 {}
T {keepers (weak: long channels)} 3180 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=PK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -50 3220 -30 {}
C {lab_pin.sym} 3220 -50 0 1 {name=lPK1s lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=lPK1g lab=QB}
C {lab_pin.sym} 3220 0 0 1 {name=lPK1b lab=VDD}
N 3220 30 3220 50 {}
C {lab_pin.sym} 3220 50 0 1 {name=lPK1d lab=QN}
T {weak keeper: with NK1 an inverter from QB back to QN, latching QN while CLK is low and stage 3 floats;
minimum width and a 1 um channel so stage 3 and NR override it} 3350 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=NK1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 130 3220 150 {}
C {lab_pin.sym} 3220 130 0 1 {name=lNK1d lab=QN}
C {lab_pin.sym} 3180 180 0 0 {name=lNK1g lab=QB}
C {lab_pin.sym} 3220 180 0 1 {name=lNK1b lab=VSS}
N 3220 210 3220 230 {}
C {lab_pin.sym} 3220 230 0 1 {name=lNK1s lab=VSS}
T {weak keeper pull-down of the QN latch: 1.5 um long, longer than PK1's 1 um, to offset the
higher electron mobility, so both sides are about equally weak and P4 can override it} 3350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 360 0 0 {name=PK2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 310 3220 330 {}
C {lab_pin.sym} 3220 310 0 1 {name=lPK2s lab=VDD}
C {lab_pin.sym} 3180 360 0 0 {name=lPK2g lab=QN}
C {lab_pin.sym} 3220 360 0 1 {name=lPK2b lab=VDD}
N 3220 390 3220 410 {}
C {lab_pin.sym} 3220 410 0 1 {name=lPK2d lab=Y}
T {weak keeper for Y high: holds the precharged Y high while QN is low (Y floats while CLK is high and X low);
long channel so the evaluating N2/N3 override it, after which QN rises and turns it off} 3350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 540 0 0 {name=NK2 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 490 3220 510 {}
C {lab_pin.sym} 3220 490 0 1 {name=lNK2d lab=Y}
C {lab_pin.sym} 3180 540 0 0 {name=lNK2g lab=QN}
C {lab_pin.sym} 3220 540 0 1 {name=lNK2b lab=VSS}
N 3220 570 3220 590 {}
C {lab_pin.sym} 3220 590 0 1 {name=lNK2s lab=B}
T {weak keeper for Y low: once Y has evaluated low and N1 has pulled X low, Y floats low while CLK is high;
QN is then high and holds it through N3 and NE. Its source is B, so it acts only while CLK is high
(no fight with the precharge P3) and never in reset (no fight with PR); as NK1} 3350 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 720 0 0 {name=NK3 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 670 3220 690 {}
C {lab_pin.sym} 3220 670 0 1 {name=lNK3d lab=X}
C {lab_pin.sym} 3180 720 0 0 {name=lNK3g lab=Y}
C {lab_pin.sym} 3220 720 0 1 {name=lNK3b lab=VSS}
N 3220 750 3220 770 {}
C {lab_pin.sym} 3220 770 0 1 {name=lNK3s lab=B}
T {weak keeper for X low: after an edge that left Q = 0, X floats low while CLK is high (P2 and N1 off)
and leakage through P1/P2 would raise it and evaluate Y; Y is high then and holds X through N3 and NE.
At a rising CLK with X high it pulls X down only until Y falls, a few tens of ps, so its channel is long} 3350 690 0 0 0.2 0.2 {}
T {reset: RST_N low pulls Y high and QN low, so Q = 0} 3980 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=PR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 -50 4020 -30 {}
C {lab_pin.sym} 4020 -50 0 1 {name=lPRs lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=lPRg lab=RST_N}
C {lab_pin.sym} 4020 0 0 1 {name=lPRb lab=VDD}
N 4020 30 4020 50 {}
C {lab_pin.sym} 4020 50 0 1 {name=lPRd lab=Y}
T {reset pull-up on Y: pulls Y high while RST_N is low, also when reset comes while CLK is high and Y has
already fallen; NE has cut the evaluate stack, so nothing fights it; 0.5 um keeps the drain on the dynamic node Y small} 4150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 180 0 0 {name=PRI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 130 4020 150 {}
C {lab_pin.sym} 4020 130 0 1 {name=lPRIs lab=VDD}
C {lab_pin.sym} 3980 180 0 0 {name=lPRIg lab=RST_N}
C {lab_pin.sym} 4020 180 0 1 {name=lPRIb lab=VDD}
N 4020 210 4020 230 {}
C {lab_pin.sym} 4020 230 0 1 {name=lPRId lab=RST}
T {reset inverter pull-up: RST = not RST_N; it only drives NR's gate, so near-minimum} 4150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 360 0 0 {name=NRI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 310 4020 330 {}
C {lab_pin.sym} 4020 310 0 1 {name=lNRId lab=RST}
C {lab_pin.sym} 3980 360 0 0 {name=lNRIg lab=RST_N}
C {lab_pin.sym} 4020 360 0 1 {name=lNRIb lab=VSS}
N 4020 390 4020 410 {}
C {lab_pin.sym} 4020 410 0 1 {name=lNRIs lab=VSS}
T {reset inverter pull-down: minimum width (0.15 um), half of PRI} 4150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 540 0 0 {name=NR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 490 4020 510 {}
C {lab_pin.sym} 4020 490 0 1 {name=lNRd lab=QN}
C {lab_pin.sym} 3980 540 0 0 {name=lNRg lab=RST}
C {lab_pin.sym} 4020 540 0 1 {name=lNRb lab=VSS}
N 4020 570 4020 590 {}
C {lab_pin.sym} 4020 590 0 1 {name=lNRs lab=VSS}
T {reset pull-down on QN: keeps QN, and so Q, low while RST is high, also while CLK is low and stage 3 floats;
Y stays high in reset, so P4 is off and only the weak keeper PK1 opposes it. Each CLK edge kicks QN through
N4's gate-drain capacitance; 1 um (as N4) settles the kick to under 40 mV at ff where 0.5 um left 59 mV} 4150 510 0 0 0.2 0.2 {}
