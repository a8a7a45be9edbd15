v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_converter: the V/I converter of the thesis (sec. 1.2, Fig. 1.10): 2I flows in at X, 2I - 2i out at VG} -600 -400 0 0 0.3 0.3 {}
T {(2i = input current through Rin), 2I + 2i out at VREF; outputs O1 = I - i (drain of M1), O4 = I + i (drain of M4).} -600 -370 0 0 0.3 0.3 {}
T {Body effect removed by isolated p-wells (nBuLay), each pair in its own well tied to its source:} -600 -340 0 0 0.3 0.3 {}
T {(M1,M2) at A, (M3,M4) at B, (M5,M6) at VG, (M7,M8) at VREF; the isolbox diodes model the wells, sized as drawn (blocks/adder/layout.tcl: the nBuLay box of each well; LVS compares area and perimeter).} -600 -310 0 0 0.3 0.3 {}
T {Isolation n-well/nBuLay of the A and B wells on the well itself (A, B: no supply capacitance on A and B, PSRR at 10 kHz; their} -600 -280 0 0 0.3 0.3 {}
T {nBuLay-substrate leakage flows from A into O1 and from B into O4 and cancels in O4 - O1); of the VG and VREF wells at VREF.} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -160 0 0 {name=p3 lab=X}
C {iopin.sym} -600 -140 0 0 {name=p4 lab=VG}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=VREF}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=O1}
C {iopin.sym} -600 -80 0 0 {name=p7 lab=O4}
C {ncv.sym} 200 -300 0 0 {name=XM1}
C {lab_pin.sym} 280 -300 0 1 {name=l1 sig_type=std_logic lab=O1}
C {lab_pin.sym} 120 -300 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -260 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -280 0 1 {name=l4 sig_type=std_logic lab=A}
C {ncv.sym} 450 -300 0 0 {name=XM2}
C {lab_pin.sym} 530 -300 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 370 -300 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 530 -260 0 1 {name=l7 sig_type=std_logic lab=C}
C {lab_pin.sym} 530 -280 0 1 {name=l8 sig_type=std_logic lab=A}
C {ncv.sym} 700 -300 0 0 {name=XM3}
C {lab_pin.sym} 780 -300 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -300 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 -260 0 1 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 -280 0 1 {name=l12 sig_type=std_logic lab=B}
C {ncv.sym} 950 -300 0 0 {name=XM4}
C {lab_pin.sym} 1030 -300 0 1 {name=l13 sig_type=std_logic lab=O4}
C {lab_pin.sym} 870 -300 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1030 -260 0 1 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1030 -280 0 1 {name=l16 sig_type=std_logic lab=B}
C {ncv.sym} 200 -100 0 0 {name=XM5}
C {lab_pin.sym} 280 -100 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -100 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -60 0 1 {name=l19 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 -80 0 1 {name=l20 sig_type=std_logic lab=VG}
C {ncv.sym} 450 -100 0 0 {name=XM6}
C {lab_pin.sym} 530 -100 0 1 {name=l21 sig_type=std_logic lab=C}
C {lab_pin.sym} 370 -100 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 530 -60 0 1 {name=l23 sig_type=std_logic lab=VG}
C {lab_pin.sym} 530 -80 0 1 {name=l24 sig_type=std_logic lab=VG}
C {ncv.sym} 700 -100 0 0 {name=XM7}
C {lab_pin.sym} 780 -100 0 1 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -100 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -60 0 1 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 780 -80 0 1 {name=l28 sig_type=std_logic lab=VREF}
C {ncv.sym} 950 -100 0 0 {name=XM8}
C {lab_pin.sym} 1030 -100 0 1 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 870 -100 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 1030 -60 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1030 -80 0 1 {name=l32 sig_type=std_logic lab=VREF}
C {sg13g2_pr/isolbox.sym} 200 200 0 0 {name=DW1 model=isolbox l=80.475u w=18.85u spiceprefix=X}
C {lab_pin.sym} 200 140 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 200 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 450 200 0 0 {name=DW2 model=isolbox l=80.475u w=18.85u spiceprefix=X}
C {lab_pin.sym} 450 140 0 0 {name=l36 sig_type=std_logic lab=B}
C {lab_pin.sym} 450 200 0 0 {name=l37 sig_type=std_logic lab=B}
C {lab_pin.sym} 450 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 700 200 0 0 {name=DW3 model=isolbox l=80.475u w=18.85u spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=l39 sig_type=std_logic lab=VG}
C {lab_pin.sym} 700 200 0 0 {name=l40 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 260 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 950 200 0 0 {name=DW4 model=isolbox l=80.475u w=18.85u spiceprefix=X}
C {lab_pin.sym} 950 140 0 0 {name=l42 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 950 200 0 0 {name=l43 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 950 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
