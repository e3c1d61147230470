v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=PAD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
T {pad to VDD, 100 units of two 3.5 um fingers on a shared drain, 5 mA a finger at 1 A, about 0.23 pF} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP model=sg13_hv_pmos w=7u l=0.4u ng=2 m=100 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=PAD}
T {pad to VSS, 100 units of two 5.5 um fingers, wider than the PMOS because ND is the harder mode, about 0.5 pF} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN model=sg13_hv_nmos w=11u l=0.45u ng=2 m=100 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=PAD}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VSS}
