v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -160 -160 0 -160 {lab=INP}
N 0 -160 0 -130 {lab=INP}
N 200 -160 360 -160 {lab=INN}
N 200 -160 200 -130 {lab=INN}
N 0 -70 40 -70 {lab=CT}
N 40 -70 80 -70 {lab=CT}
N 80 -70 120 -70 {lab=CT}
N 120 -70 160 -70 {lab=CT}
N 160 -70 200 -70 {lab=CT}
N 40 -70 40 -30 {lab=CT}
N 80 -70 80 -30 {lab=CT}
N 120 -70 120 -30 {lab=CT}
N 160 -70 160 -30 {lab=CT}
N 40 30 80 30 {lab=VSS}
N 80 30 100 30 {lab=VSS}
N 100 30 120 30 {lab=VSS}
N 120 30 160 30 {lab=VSS}
N 100 30 100 80 {lab=VSS}
N -160 80 100 80 {lab=VSS}
C {lab_wire.sym} 120 -70 0 0 {name=l1 sig_type=std_logic lab=CT}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=INP}
C {iopin.sym} 360 -160 0 1 {name=p2 lab=INN}
C {iopin.sym} -160 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RP w=20u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RN w=20u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 40 0 0 0 {name=CB1 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=CB2 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CB3 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CB4 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
T {50.5 ohm, with Rin 50 ohm per side, l centred in the kit's spread} -120 -230 0 0 0.2 0.2 {}
T {as RP} 220 -230 0 0 0.2 0.2 {}
T {centre-tap bypass, 4 x 29 um units, about 5 pF} 30 130 0 0 0.2 0.2 {}
