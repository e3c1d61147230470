v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -420 -200 -310 -200 {lab=LINEP}
N -250 -200 -200 -200 {lab=SUMP}
N -200 -200 -170 -200 {lab=SUMP}
N -200 -320 -200 -200 {lab=SUMP}
N -420 -320 -200 -320 {lab=SUMP}
N -200 -320 -70 -320 {lab=SUMP}
N -110 -200 -70 -200 {lab=FP1}
N -10 -200 20 -200 {lab=FP2}
N 20 -260 20 -220 {lab=FP2}
N 20 -220 20 -200 {lab=FP2}
N 20 -200 20 -180 {lab=FP2}
N 20 -180 20 -140 {lab=FP2}
N 20 -260 50 -260 {lab=FP2}
N 20 -220 50 -220 {lab=FP2}
N 20 -180 50 -180 {lab=FP2}
N 20 -140 50 -140 {lab=FP2}
N 20 -140 20 -100 {lab=FP2}
N 20 -100 50 -100 {lab=FP2}
N 110 -260 140 -260 {lab=OUTN}
N 110 -220 140 -220 {lab=OUTN}
N 110 -180 140 -180 {lab=OUTN}
N 110 -140 140 -140 {lab=OUTN}
N 110 -100 140 -100 {lab=OUTN}
N 140 -140 140 -100 {lab=OUTN}
N 140 -260 140 -220 {lab=OUTN}
N 140 -220 140 -200 {lab=OUTN}
N 140 -200 140 -180 {lab=OUTN}
N 140 -180 140 -140 {lab=OUTN}
N 140 -200 220 -200 {lab=OUTN}
N 220 -200 300 -200 {lab=OUTN}
N -10 -320 220 -320 {lab=OUTN}
N 220 -320 220 -200 {lab=OUTN}
N -420 200 -310 200 {lab=LINEN}
N -250 200 -200 200 {lab=SUMN}
N -200 200 -170 200 {lab=SUMN}
N -200 80 -200 200 {lab=SUMN}
N -420 80 -200 80 {lab=SUMN}
N -200 80 -70 80 {lab=SUMN}
N -110 200 -70 200 {lab=FN1}
N -10 200 20 200 {lab=FN2}
N 20 140 20 180 {lab=FN2}
N 20 180 20 200 {lab=FN2}
N 20 200 20 220 {lab=FN2}
N 20 220 20 260 {lab=FN2}
N 20 140 50 140 {lab=FN2}
N 20 180 50 180 {lab=FN2}
N 20 220 50 220 {lab=FN2}
N 20 260 50 260 {lab=FN2}
N 20 260 20 300 {lab=FN2}
N 20 300 50 300 {lab=FN2}
N 110 140 140 140 {lab=OUTP}
N 110 180 140 180 {lab=OUTP}
N 110 220 140 220 {lab=OUTP}
N 110 260 140 260 {lab=OUTP}
N 110 300 140 300 {lab=OUTP}
N 140 260 140 300 {lab=OUTP}
N 140 140 140 180 {lab=OUTP}
N 140 180 140 200 {lab=OUTP}
N 140 200 140 220 {lab=OUTP}
N 140 220 140 260 {lab=OUTP}
N 140 200 220 200 {lab=OUTP}
N 220 200 300 200 {lab=OUTP}
N -10 80 220 80 {lab=OUTP}
N 220 80 220 200 {lab=OUTP}
C {iopin.sym} -420 -200 0 0 {name=p1 lab=LINEP}
C {iopin.sym} -420 200 0 0 {name=p2 lab=LINEN}
C {iopin.sym} -420 -320 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -420 80 0 0 {name=p4 lab=SUMN}
C {iopin.sym} 300 200 0 1 {name=p5 lab=OUTP}
C {iopin.sym} 300 -200 0 1 {name=p6 lab=OUTN}
C {iopin.sym} -420 340 0 0 {name=p7 lab=VSS}
C {lab_wire.sym} -90 -200 0 0 {name=l1 sig_type=std_logic lab=FP1}
C {lab_wire.sym} 20 -200 0 0 {name=l2 sig_type=std_logic lab=FP2}
C {lab_wire.sym} -90 200 0 0 {name=l3 sig_type=std_logic lab=FN1}
C {lab_wire.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=FN2}
C {sg13g2_pr/rppd.sym} -280 -200 3 0 {name=RIP1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -140 -200 3 0 {name=RFP1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -40 -200 3 0 {name=RFP2 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -260 3 0 {name=RFP3 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -220 3 0 {name=RFP4 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -180 3 0 {name=RFP5 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -140 3 0 {name=RFP6 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -100 3 0 {name=RFP7 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -40 -320 3 0 {name=CFP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -280 200 3 0 {name=RIN1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -140 200 3 0 {name=RFN1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -40 200 3 0 {name=RFN2 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 140 3 0 {name=RFN3 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 180 3 0 {name=RFN4 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 220 3 0 {name=RFN5 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 260 3 0 {name=RFN6 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 300 3 0 {name=RFN7 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -40 80 3 0 {name=CFN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {Rin, one 3.95 kohm unit} -330 -250 0 0 0.2 0.2 {}
T {Rf: two units in series} -170 -250 0 0 0.2 0.2 {}
T {and five in parallel, Rf/Rin = 2.2} 20 -300 0 0 0.2 0.2 {}
T {Cf, about 38 fF, cancels the summing-node pole at the boosted crossover} -120 -370 0 0 0.2 0.2 {}
T {Rin, one 3.95 kohm unit} -330 150 0 0 0.2 0.2 {}
T {Rf: two units in series} -170 150 0 0 0.2 0.2 {}
T {and five in parallel, Rf/Rin = 2.2} 20 330 0 0 0.2 0.2 {}
T {Cf, as CFP} -120 30 0 0 0.2 0.2 {}
T {rppd bodies on VSS. The two end dummies of the drawn array are shorted to VSS and left out here.} -400 360 0 0 0.2 0.2 {}
