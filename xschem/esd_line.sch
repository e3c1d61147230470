v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=LINE}
C {iopin.sym} -240 -140 0 1 {name=p2 lab=VDD}
C {iopin.sym} -240 140 0 1 {name=p3 lab=VSS}
N -240 -140 -40 -140 {lab=VDD}
N -40 -140 20 -140 {lab=VDD}
N 20 -140 40 -140 {lab=VDD}
N -240 0 20 0 {lab=LINE}
N -240 140 -40 140 {lab=VSS}
N -40 140 20 140 {lab=VSS}
N 20 140 40 140 {lab=VSS}
T {MP, line to VDD: 50 units of two 2.5 um fingers on a shared drain, about 0.08 pF; MP and MN are as wide as the 350 fF share of C2 allows once drawn} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP model=sg13_hv_pmos w=5u l=0.4u ng=2 m=50 spiceprefix=X}
N -20 -60 -40 -60 {lab=VDD}
N -40 -60 -40 -140 {lab=VDD}
N 20 -90 20 -140 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 40 -60 40 -140 {lab=VDD}
N 20 -30 20 0 {lab=LINE}
T {MN, line to VSS: 50 units of two 3.5 um fingers, about 0.16 pF} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN model=sg13_hv_nmos w=7u l=0.45u ng=2 m=50 spiceprefix=X}
N 20 0 20 30 {lab=LINE}
N -20 60 -40 60 {lab=VSS}
N -40 60 -40 140 {lab=VSS}
N 20 90 20 140 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 40 140 {lab=VSS}
