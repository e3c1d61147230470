v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
T {50.6 ohm, so that the leg and Rin give 50 ohm} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RP w=20u l=3.63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=CT}
T {50.6 ohm, as RP} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RN w=20u l=3.63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 100 -70 0 0 {name=l4 lab=CT}
T {centre tap bypass, about 5 pF} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CT model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l5 lab=CT}
C {lab_pin.sym} 200 -70 0 0 {name=l6 lab=VSS}
