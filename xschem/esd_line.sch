v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=LINE}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
T {line to VDD, 50 units of two 4 um fingers, about 0.13 pF} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP model=sg13_hv_pmos w=8u l=0.4u ng=2 m=50 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=LINE}
T {line to VSS, 50 units of two 8 um fingers, about 0.37 pF} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN model=sg13_hv_nmos w=16u l=0.45u ng=2 m=50 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=LINE}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VSS}
