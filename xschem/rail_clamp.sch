v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 200 0 1 {name=p2 lab=VSS}
N -560 -200 -400 -200 {lab=VDD}
N -400 -200 -80 -200 {lab=VDD}
N -80 -200 -60 -200 {lab=VDD}
N -60 -200 120 -200 {lab=VDD}
N -560 200 -460 200 {lab=VSS}
N -460 200 -400 200 {lab=VSS}
N -400 200 -340 200 {lab=VSS}
N -340 200 -280 200 {lab=VSS}
N -280 200 -80 200 {lab=VSS}
N -80 200 -60 200 {lab=VSS}
N -60 200 120 200 {lab=VSS}
N 120 200 140 200 {lab=VSS}
T {RT, about 200 kohm: 0.8 us with CT at tt} -520 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -100 0 0 {name=RT w=0.5u l=62u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -400 -130 -400 -200 {lab=VDD}
N -400 -70 -400 40 {lab=TRIG}
T {CT, four 26 um units (the generator stops at 30 um), about 4 pF in all} -520 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -460 100 0 0 {name=CT1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=CT2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 100 0 0 {name=CT3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -280 100 0 0 {name=CT4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N -460 70 -460 40 {lab=TRIG}
N -400 70 -400 40 {lab=TRIG}
N -340 70 -340 40 {lab=TRIG}
N -280 70 -280 40 {lab=TRIG}
N -460 40 -400 40 {lab=TRIG}
N -400 40 -340 40 {lab=TRIG}
N -340 40 -280 40 {lab=TRIG}
N -280 40 -160 40 {lab=TRIG}
N -460 130 -460 200 {lab=VSS}
N -400 130 -400 200 {lab=VSS}
N -340 130 -340 200 {lab=VSS}
N -280 130 -280 200 {lab=VSS}
N -160 -100 -160 40 {lab=TRIG}
N -160 40 -160 100 {lab=TRIG}
N -160 -100 -120 -100 {lab=TRIG}
N -160 100 -120 100 {lab=TRIG}
T {MDP, charges the 37 pF clamp gate within the 10 ns edge} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -100 0 0 {name=MDP model=sg13_hv_pmos w=500u l=0.4u ng=50 m=1 spiceprefix=X}
N -80 -130 -80 -200 {lab=VDD}
N -80 -100 -60 -100 {lab=VDD}
N -60 -100 -60 -200 {lab=VDD}
N -80 -70 -80 0 {lab=GATE}
T {MDN, small so the trip point sits high} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MDN model=sg13_hv_nmos w=20u l=0.45u ng=2 m=1 spiceprefix=X}
N -80 70 -80 0 {lab=GATE}
N -80 100 -60 100 {lab=VSS}
N -60 100 -60 200 {lab=VSS}
N -80 130 -80 200 {lab=VSS}
N -80 0 80 0 {lab=GATE}
T {MC, 1000 fingers of 20 um for 1.35 V at 1 A at ss_hot} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MC model=sg13_hv_nmos w=20000u l=0.45u ng=1000 m=1 spiceprefix=X}
N 120 -30 120 -200 {lab=VDD}
N 120 30 120 200 {lab=VSS}
N 120 0 140 0 {lab=VSS}
N 140 0 140 200 {lab=VSS}
C {lab_wire.sym} -220 40 0 0 {name=l1 lab=TRIG}
C {lab_wire.sym} 0 0 0 0 {name=l2 lab=GATE}
N 120 -200 1040 -200 {lab=VDD}
T {CC, fourteen 26 um units, about 14 pF: the rail's edge lifts the clamp gate before MDP conducts} 220 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=CC1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 240 -130 240 -200 {lab=VDD}
N 240 -70 240 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CC2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 300 -130 300 -200 {lab=VDD}
N 300 -70 300 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=CC3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 360 -130 360 -200 {lab=VDD}
N 360 -70 360 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 420 -100 0 0 {name=CC4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 420 -130 420 -200 {lab=VDD}
N 420 -70 420 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=CC5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 480 -130 480 -200 {lab=VDD}
N 480 -70 480 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 540 -100 0 0 {name=CC6 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 540 -130 540 -200 {lab=VDD}
N 540 -70 540 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CC7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 600 -130 600 -200 {lab=VDD}
N 600 -70 600 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 660 -100 0 0 {name=CC8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 660 -130 660 -200 {lab=VDD}
N 660 -70 660 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 720 -100 0 0 {name=CC9 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 720 -130 720 -200 {lab=VDD}
N 720 -70 720 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 780 -100 0 0 {name=CC10 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 780 -130 780 -200 {lab=VDD}
N 780 -70 780 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=CC11 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 840 -130 840 -200 {lab=VDD}
N 840 -70 840 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CC12 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 900 -130 900 -200 {lab=VDD}
N 900 -70 900 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=CC13 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 960 -130 960 -200 {lab=VDD}
N 960 -70 960 -20 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 1020 -100 0 0 {name=CC14 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1020 -130 1020 -200 {lab=VDD}
N 1020 -70 1020 -20 {lab=GATE}
N 240 -20 1020 -20 {lab=GATE}
C {lab_wire.sym} 200 -20 0 0 {name=l3 lab=GATE}
N 200 -20 240 -20 {lab=GATE}
