v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=LINEP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=LINEN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {Rin, one unit of 3.95 kohm} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIP1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=LINEP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=SUMP}
T {Rf, series unit} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RFP1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=FP1}
T {Rf, series unit} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RFP2 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=FP1}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=FP2}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RFP3 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=FP2}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=OUTN}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RFP4 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=FP2}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=OUTN}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RFP5 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=FP2}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=OUTN}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RFP6 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=FP2}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=OUTN}
T {Cf, about 30 fF, cancels the summing-node pole} 220 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=CFP model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l15 lab=SUMP}
C {lab_pin.sym} 260 290 0 0 {name=l16 lab=OUTN}
T {Rin, one unit of 3.95 kohm} 480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RIN1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l17 lab=LINEN}
C {lab_pin.sym} 520 290 0 0 {name=l18 lab=SUMN}
T {Rf, series unit} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=RFN1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l19 lab=SUMN}
C {lab_pin.sym} 780 290 0 0 {name=l20 lab=FN1}
T {Rf, series unit} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RFN2 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l21 lab=FN1}
C {lab_pin.sym} 1040 290 0 0 {name=l22 lab=FN2}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=RFN3 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l23 lab=FN2}
C {lab_pin.sym} 1300 290 0 0 {name=l24 lab=OUTP}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RFN4 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=FN2}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=OUTP}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 220 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=RFN5 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 0 {name=l27 lab=FN2}
C {lab_pin.sym} 260 550 0 0 {name=l28 lab=OUTP}
T {Rf, 4 units in parallel for the quarter unit of Rf/Rin = 2.25} 480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RFN6 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l29 lab=FN2}
C {lab_pin.sym} 520 550 0 0 {name=l30 lab=OUTP}
T {Cf, about 30 fF, cancels the summing-node pole} 740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CFN model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l31 lab=SUMN}
C {lab_pin.sym} 780 550 0 0 {name=l32 lab=OUTP}
