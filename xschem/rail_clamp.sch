v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VSS}
T {trigger R, about 200 kohm for 0.8 us with CT at tt} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RT w=0.5u l=62u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=TRIG}
T {trigger C, about 4 pF} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CT model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=TRIG}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=VSS}
T {driver pull-up, charges the 37 pF clamp gate within the 10 ns edge} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MDP model=sg13_hv_pmos w=500u l=0.4u ng=50 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=TRIG}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=GATE}
T {driver pull-down, small so the trip point sits high} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MDN model=sg13_hv_nmos w=20u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=TRIG}
C {lab_pin.sym} 220 70 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 220 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l12 lab=VSS}
T {clamp, 1000 fingers of 20 um for 1.35 V at 1 A at ss_hot} 360 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MC model=sg13_hv_nmos w=20000u l=0.45u ng=1000 m=1 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 420 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=VSS}
