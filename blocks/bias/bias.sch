v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 500 nA current reference. Beta multiplier in weak inversion (M1, M2 = 8 x M1, R1: PTAT Ut ln8 / R1)} -400 -700 0 0 0.3 0.3 {}
T {whose diode M1 is closed by the follower MF: B = Vgs(M1) across R2 adds a CTAT current (temperature compensation).} -400 -670 0 0 0.3 0.3 {}
T {IOUT = 2 x I(R1) + I(R2), through the cascode MCO.  Start-up: MSL (a copy of M2, into MSD, mirrored by MS4) against MS5 (a copy of M1): Y high while I(M2)/I(M1) is near K (core off), MS1 then feeds A from PG.} -400 -640 0 0 0.3 0.3 {}
T {MCP couples Y to VDD at power-up. No static start-up current but MSL's and MS4's few nA. See blocks/bias/README.md and analysis/BIAS-REPORT.md.} -400 -610 0 0 0.3 0.3 {}
C {iopin.sym} -380 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -490 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -460 0 0 {name=p3 lab=IOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -450 0 0 {name=MP1 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -420 0 0 {name=l1 sig_type=std_logic lab=A1}
C {lab_pin.sym} -180 -480 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -450 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} -180 -450 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MP2 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -480 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l7 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -450 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -450 0 0 {name=MPC l=10u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -420 0 0 {name=l9 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 -480 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -450 0 0 {name=l11 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 -450 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=MOP l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -420 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -480 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -450 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -450 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MOC l=10u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -420 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -480 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -450 0 0 {name=l19 sig_type=std_logic lab=PC}
C {lab_pin.sym} 620 -450 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -250 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} -180 -220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -250 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} -180 -250 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=M2 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 -220 0 0 {name=l26 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 -250 0 0 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -250 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=MF l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l29 sig_type=std_logic lab=DF}
C {lab_pin.sym} 220 -220 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 -250 0 0 {name=l31 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=MCC l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -220 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -250 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MCC: gate capacitor on A (follower loop compensation)} 360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R1[19:0] w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l37 sig_type=std_logic lab=S2,r1n[18:0]}
C {lab_pin.sym} 0 -50 0 0 {name=l38 sig_type=std_logic lab=r1n[18:0],VSS}
C {sg13g2_pr/rppd.sym} 200 -80 0 0 {name=R2[69:0] w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -110 0 0 {name=l39 sig_type=std_logic lab=B,r2n[68:0]}
C {lab_pin.sym} 200 -50 0 0 {name=l40 sig_type=std_logic lab=r2n[68:0],VSS}
T {R1: 20 x rppd 0.5u x 50u in series} -70 -30 0 0 0.2 0.2 {}
T {R2: 70 x rppd 0.5u x 50u in series} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -450 0 0 {name=MS4A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -420 0 0 {name=l41 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 820 -480 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -450 0 0 {name=l43 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -450 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -370 0 0 {name=MS4B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -340 0 0 {name=l45 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 820 -400 0 0 {name=l46 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 780 -370 0 0 {name=l47 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -370 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -290 0 0 {name=MS4C l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -260 0 0 {name=l49 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 820 -320 0 0 {name=l50 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 780 -290 0 0 {name=l51 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -290 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -210 0 0 {name=MS4D l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -240 0 0 {name=l54 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 780 -210 0 0 {name=l55 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -210 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -110 0 0 {name=MS5 l=4u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -140 0 0 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -80 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -110 0 0 {name=l59 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -110 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -110 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 0 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -80 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -110 0 0 {name=l63 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 -110 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -450 0 0 {name=MCP l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -420 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -480 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -450 0 0 {name=l67 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 -450 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {start-up: MS4A-D (mirror of MSD, i.e. of MSL, a copy of M2) pull Y up, MS5 (copy of M1) pulls it down; MS1 injects; MCP: power-up coupling (12 fingers 2u/4u: it must outweigh about 50 fF of layout parasitics on Y)} 740 -30 0 0 0.2 0.2 {}
T {Layout dummies (array edges and diffusion breaks): drain = source on the neighbouring net, gate off. They are real devices on these nets, so the schematic carries them for LVS.} 1300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -450 0 0 {name=MD2 l=4u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=lMD2D sig_type=std_logic lab=S2}
C {lab_pin.sym} 1540 -450 2 0 {name=lMD2G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -420 0 0 {name=lMD2S sig_type=std_logic lab=S2}
C {lab_pin.sym} 1580 -450 0 0 {name=lMD2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -450 0 0 {name=MD3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -480 0 0 {name=lMD3D sig_type=std_logic lab=B}
C {lab_pin.sym} 1700 -450 2 0 {name=lMD3G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -420 0 0 {name=lMD3S sig_type=std_logic lab=B}
C {lab_pin.sym} 1740 -450 0 0 {name=lMD3B sig_type=std_logic lab=VSS}
T {Supply rejection (blocks/bias/README.md): no large NMOS drain on a node that follows VDD. M2's drain D2 and MF's drain DF sit below the cascodes MC2, MCF,} -400 100 0 0 0.25 0.25 {}
T {whose gates are A1 = A + Vgs(MX): MX (diode in MP1's branch, no extra current) lifts A1 one Vgs above A, so the cascodes leave M2 and MF a few hundred mV.} -400 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MX l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=lMXD sig_type=std_logic lab=A1}
C {lab_pin.sym} -220 200 0 0 {name=lMXG sig_type=std_logic lab=A1}
C {lab_pin.sym} -180 230 0 0 {name=lMXS sig_type=std_logic lab=A}
C {lab_pin.sym} -180 200 0 0 {name=lMXB sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MC2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMC2D sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 200 0 0 {name=lMC2G sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 230 0 0 {name=lMC2S sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 200 0 0 {name=lMC2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MCF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=lMCFD sig_type=std_logic lab=PC}
C {lab_pin.sym} 180 200 0 0 {name=lMCFG sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 230 0 0 {name=lMCFS sig_type=std_logic lab=DF}
C {lab_pin.sym} 220 200 0 0 {name=lMCFB sig_type=std_logic lab=VSS}
T {MX: level shift A -> A1 in MP1's branch; MC2, MCF: cascodes (gates A1), narrow: their drains are the only NMOS junctions on PG and PC} -220 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MSL l=4u w=1.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=lMSLD sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 200 0 0 {name=lMSLG sig_type=std_logic lab=B}
C {lab_pin.sym} 420 230 0 0 {name=lMSLS sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 200 0 0 {name=lMSLB sig_type=std_logic lab=VSS}
T {MSL: start-up sensor, a small copy of M2 (gate B, source S2) into the diode MSD; MS4 mirrors it onto Y against MS5 (a copy of M1)} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MSDA l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=lMSDAD sig_type=std_logic lab=Z4}
C {lab_pin.sym} 980 200 0 0 {name=lMSDAG sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 170 0 0 {name=lMSDAS sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=lMSDAB sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 280 0 0 {name=MSDB l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=lMSDBD sig_type=std_logic lab=Z5}
C {lab_pin.sym} 980 280 0 0 {name=lMSDBG sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 250 0 0 {name=lMSDBS sig_type=std_logic lab=Z4}
C {lab_pin.sym} 1020 280 0 0 {name=lMSDBB sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 360 0 0 {name=MSDC l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=lMSDCD sig_type=std_logic lab=Z6}
C {lab_pin.sym} 980 360 0 0 {name=lMSDCG sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 330 0 0 {name=lMSDCS sig_type=std_logic lab=Z5}
C {lab_pin.sym} 1020 360 0 0 {name=lMSDCB sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 440 0 0 {name=MSDD l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=lMSDDD sig_type=std_logic lab=Z}
C {lab_pin.sym} 980 440 0 0 {name=lMSDDG sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 410 0 0 {name=lMSDDS sig_type=std_logic lab=Z6}
C {lab_pin.sym} 1020 440 0 0 {name=lMSDDB sig_type=std_logic lab=VDD}
T {MSDA-D: diode of the start-up mirror (four 0.3u/10u in series), carries MSL's current} 940 500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MCO l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=lMCOD sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 580 -300 0 0 {name=lMCOG sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 -330 0 0 {name=lMCOS sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -300 0 0 {name=lMCOB sig_type=std_logic lab=VDD}
T {MCO: output cascode (MOP, MOC drain into X, which follows VDD); gate VB two PMOS diodes below VDD} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MB1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=lMB1D sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1280 200 0 0 {name=lMB1G sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1320 170 0 0 {name=lMB1S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 200 0 0 {name=lMB1B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=MB2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 0 {name=lMB2D sig_type=std_logic lab=VB}
C {lab_pin.sym} 1280 280 0 0 {name=lMB2G sig_type=std_logic lab=VB}
C {lab_pin.sym} 1320 250 0 0 {name=lMB2S sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1320 280 0 0 {name=lMB2B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 380 0 0 {name=MBN l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 350 0 0 {name=lMBND sig_type=std_logic lab=VB}
C {lab_pin.sym} 1280 380 0 0 {name=lMBNG sig_type=std_logic lab=B}
C {lab_pin.sym} 1320 410 0 0 {name=lMBNS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 380 0 0 {name=lMBNB sig_type=std_logic lab=VSS}
T {MB1, MB2, MBN: the cascode's bias VB = VDD - 2 Vsg at about 10 nA (MBN: a copy of M1, gate B; its current slews VB at power-up)} 1240 440 0 0 0.2 0.2 {}
