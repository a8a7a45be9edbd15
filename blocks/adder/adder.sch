v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adder: open-loop nanopower voltage adder after the thesis (ch. 3, Fig. 3.1), IHP SG13G2 3.3 V devices} -600 -400 0 0 0.3 0.3 {}
T {V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)), k = R0/Rin = 57/152 = 0.375; Rin = 152, R0 = 57 rppd 0.5u x 100u segments} -600 -370 0 0 0.3 0.3 {}
T {Each V/I converter (vi_converter) gets 2I = 400 nA from eight pbu units (XT) and sinks 2I at its virtual ground VG (eight nbu, XS);} -600 -340 0 0 0.3 0.3 {}
T {its outputs I - i (O1) and I + i (O4 -> SUMP) are summed over both converters, mirrored (XMP; XMD then XMN) and} -600 -310 0 0 0.3 0.3 {}
T {subtracted at VOUT: 2(i1 + i2) flows in R0 to VREF, the bias currents cancel. IBIAS (500 nA in) ends in ten nbu;} -600 -280 0 0 0.3 0.3 {}
T {XNR (50 nA) sets the PMOS reference GP, XPS/XGN (200 nA: the GN pole well above 10 kHz) copy it to the NMOS sinks (one reference: PSRR),} -600 -250 0 0 0.3 0.3 {}
T {XNV/XPV make the PMOS cascode bias VCP. VREF is a pin: it sinks 4I + 2(i1+i2) and the R0 current (see README).} -600 -220 0 0 0.3 0.3 {}
C {iopin.sym} -600 -170 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -150 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -130 0 0 {name=p3 lab=VIN1}
C {iopin.sym} -600 -110 0 0 {name=p4 lab=VIN2}
C {iopin.sym} -600 -90 0 0 {name=p5 lab=VREF}
C {iopin.sym} -600 -70 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -600 -50 0 0 {name=p7 lab=IBIAS}
C {nbs.sym} 0 0 0 0 {name=XIB[9:0]}
C {lab_pin.sym} 80.0 0.0 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80.0 0.0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80.0 20.0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {nbs.sym} 250 0 0 0 {name=XNR}
C {lab_pin.sym} 330.0 0.0 0 1 {name=l4 sig_type=std_logic lab=GP}
C {lab_pin.sym} 170.0 0.0 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 330.0 20.0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {nbs.sym} 500 0 0 0 {name=XNV}
C {lab_pin.sym} 580.0 0.0 0 1 {name=l7 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580.0 20.0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MPV l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l10 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 730 0 0 0 {name=l11 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 770 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {pbu.sym} 0 -300 0 0 {name=XPR}
C {lab_pin.sym} 80.0 -280.0 0 1 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} -80.0 -300.0 0 0 {name=l15 sig_type=std_logic lab=GP}
C {lab_pin.sym} -80.0 -280.0 0 0 {name=l16 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 80.0 -300.0 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {pbu.sym} 250 -300 0 0 {name=XPS[3:0]}
C {lab_pin.sym} 330.0 -280.0 0 1 {name=l18 sig_type=std_logic lab=GN}
C {lab_pin.sym} 170.0 -300.0 0 0 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} 170.0 -280.0 0 0 {name=l20 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 330.0 -300.0 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {nbu.sym} 500 -300 0 0 {name=XGN[3:0]}
C {lab_pin.sym} 580.0 -300.0 0 1 {name=l22 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420.0 -300.0 0 0 {name=l23 sig_type=std_logic lab=GN}
C {lab_pin.sym} 580.0 -280.0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {pbu.sym} 1000 -300 0 0 {name=XT1[7:0]}
C {lab_pin.sym} 1080.0 -280.0 0 1 {name=l25 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920.0 -300.0 0 0 {name=l26 sig_type=std_logic lab=GP}
C {lab_pin.sym} 920.0 -280.0 0 0 {name=l27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1080.0 -300.0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {nbu.sym} 1000 200 0 0 {name=XS1[7:0]}
C {lab_pin.sym} 1080.0 200.0 0 1 {name=l29 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 920.0 200.0 0 0 {name=l30 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1080.0 220.0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {vi_converter.sym} 1000 0 0 0 {name=XC1}
C {lab_pin.sym} 1080.0 60.0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 0.0 0 0 {name=l34 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920.0 20.0 0 0 {name=l35 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 920.0 40.0 0 0 {name=l36 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1080.0 20.0 0 1 {name=l37 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1080.0 40.0 0 1 {name=l38 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RIN1[151:0] w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l39 sig_type=std_logic lab=VIN1,rin1[150:0]}
C {lab_pin.sym} 1300 30 0 0 {name=l40 sig_type=std_logic lab=rin1[150:0],VG1}
C {pbu.sym} 1700 -300 0 0 {name=XT2[7:0]}
C {lab_pin.sym} 1780.0 -280.0 0 1 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620.0 -300.0 0 0 {name=l42 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1620.0 -280.0 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1780.0 -300.0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {nbu.sym} 1700 200 0 0 {name=XS2[7:0]}
C {lab_pin.sym} 1780.0 200.0 0 1 {name=l45 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1620.0 200.0 0 0 {name=l46 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1780.0 220.0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {vi_converter.sym} 1700 0 0 0 {name=XC2}
C {lab_pin.sym} 1780.0 60.0 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 0.0 0 0 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620.0 20.0 0 0 {name=l51 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1620.0 40.0 0 0 {name=l52 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1780.0 20.0 0 1 {name=l53 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1780.0 40.0 0 1 {name=l54 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RIN2[151:0] w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l55 sig_type=std_logic lab=VIN2,rin2[150:0]}
C {lab_pin.sym} 2000 30 0 0 {name=l56 sig_type=std_logic lab=rin2[150:0],VG2}
C {pmirror.sym} 2600 -300 0 0 {name=XMP}
C {lab_pin.sym} 2520.0 -300.0 0 0 {name=l57 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2680.0 -280.0 0 1 {name=l58 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2520.0 -280.0 0 0 {name=l59 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2680.0 -300.0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {pmirror.sym} 2600 0 0 0 {name=XMD}
C {lab_pin.sym} 2520.0 0.0 0 0 {name=l61 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2680.0 20.0 0 1 {name=l62 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2520.0 20.0 0 0 {name=l63 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2680.0 0.0 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {nmirror.sym} 2600 300 0 0 {name=XMN}
C {lab_pin.sym} 2520.0 300.0 0 0 {name=l65 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2680.0 300.0 0 1 {name=l66 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2680.0 320.0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2900 0 0 0 {name=R0[56:0] w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l68 sig_type=std_logic lab=VOUT,r0[55:0]}
C {lab_pin.sym} 2900 30 0 0 {name=l69 sig_type=std_logic lab=r0[55:0],VREF}
