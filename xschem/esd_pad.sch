v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=PAD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
T {200 fingers of 1 um keep the current at 1 A near 5 mA a finger} -300 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP model=sg13_hv_pmos w=200u l=0.4u ng=200 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=PAD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN model=sg13_hv_nmos w=200u l=0.45u ng=200 m=1 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=PAD}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VSS}
