v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -960 -400 -760 -400 {lab=VDD}
N -760 -400 -600 -400 {lab=VDD}
N -600 -400 100 -400 {lab=VDD}
N 100 -400 300 -400 {lab=VDD}
N -960 400 -760 400 {lab=VSS}
N -760 400 -600 400 {lab=VSS}
N -600 400 -180 400 {lab=VSS}
N -180 400 100 400 {lab=VSS}
N 100 400 300 400 {lab=VSS}
N -760 -350 -760 -400 {lab=VDD}
N -800 -320 -800 -270 {lab=PB}
N -800 -270 -760 -270 {lab=PB}
N -760 -290 -760 -270 {lab=PB}
N -760 -270 -760 220 {lab=PB}
N -960 250 -800 250 {lab=BIAS}
N -760 280 -760 400 {lab=VSS}
N -760 -270 -680 -270 {lab=PB}
N -680 -270 -680 -320 {lab=PB}
N -680 -320 -640 -320 {lab=PB}
N -600 -350 -600 -400 {lab=VDD}
N -600 -290 -600 -230 {lab=R}
N -640 -200 -640 -150 {lab=CB}
N -640 -150 -600 -150 {lab=CB}
N -600 -170 -600 -150 {lab=CB}
N -600 -150 -600 220 {lab=CB}
N -600 280 -600 400 {lab=VSS}
N -460 100 -280 100 {lab=REF}
N -460 30 -200 30 {lab=IN}
N -200 30 -200 100 {lab=IN}
N -200 100 -160 100 {lab=IN}
N -240 130 -240 160 {lab=TAIL}
N -240 160 -180 160 {lab=TAIL}
N -180 160 -120 160 {lab=TAIL}
N -120 160 -120 130 {lab=TAIL}
N -180 160 -180 220 {lab=TAIL}
N -180 280 -180 400 {lab=VSS}
N -240 70 -240 -260 {lab=D1}
N -240 -260 100 -260 {lab=D1}
N -120 70 -120 -220 {lab=D2}
N -120 -220 300 -220 {lab=D2}
N 100 -350 100 -400 {lab=VDD}
N 300 -350 300 -400 {lab=VDD}
N 140 -320 200 -320 {lab=PB}
N 200 -320 260 -320 {lab=PB}
N 100 -290 100 -260 {lab=D1}
N 100 -260 100 -190 {lab=D1}
N 300 -290 300 -220 {lab=D2}
N 300 -220 300 -190 {lab=D2}
N 140 -160 200 -160 {lab=CB}
N 200 -160 260 -160 {lab=CB}
N 100 -130 100 190 {lab=E1}
N 100 190 100 220 {lab=E1}
N 100 190 200 190 {lab=E1}
N 200 190 200 250 {lab=E1}
N 140 250 200 250 {lab=E1}
N 200 250 260 250 {lab=E1}
N 300 -130 300 0 {lab=OUT}
N 300 0 300 220 {lab=OUT}
N 300 0 500 0 {lab=OUT}
N 100 280 100 400 {lab=VSS}
N 300 280 300 400 {lab=VSS}
C {iopin.sym} -460 30 0 0 {name=p1 lab=IN}
C {iopin.sym} -460 100 0 0 {name=p2 lab=REF}
C {iopin.sym} 500 0 0 1 {name=p3 lab=OUT}
C {iopin.sym} -960 250 0 0 {name=p4 lab=BIAS}
C {iopin.sym} -960 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -960 400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -320 0 0 {name=MPD model=sg13_lv_pmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 250 0 0 {name=MNP model=sg13_lv_nmos w=1.25u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -760 -320 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -760 250 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} -760 -100 0 0 {name=l3 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -320 0 0 {name=MR1 model=sg13_lv_pmos w=1.4u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -200 0 0 {name=MR2 model=sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 250 0 0 {name=MNC model=sg13_lv_nmos w=0.625u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -320 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -600 -200 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -600 250 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -640 250 0 0 {name=l7 lab=BIAS}
C {lab_wire.sym} -600 -260 0 0 {name=l8 sig_type=std_logic lab=R}
C {lab_wire.sym} -600 -50 0 0 {name=l9 sig_type=std_logic lab=CB}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=M1 model=sg13_lv_nmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 100 0 0 {name=M2 model=sg13_lv_nmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=MT model=sg13_lv_nmos w=6u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -240 100 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -120 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -220 250 0 0 {name=l13 lab=BIAS}
C {lab_wire.sym} -150 160 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 1 {name=MS1 model=sg13_lv_pmos w=18u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -320 0 0 {name=MS2 model=sg13_lv_pmos w=18u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -160 0 1 {name=MC1 model=sg13_lv_pmos w=12u l=0.13u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -160 0 0 {name=MC2 model=sg13_lv_pmos w=12u l=0.13u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 250 0 1 {name=MM1 model=sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 250 0 0 {name=MM2 model=sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -320 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 300 -320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 100 -160 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 300 -160 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 100 250 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 300 250 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 200 -320 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_wire.sym} 200 -160 0 0 {name=l22 sig_type=std_logic lab=CB}
C {lab_wire.sym} -60 -260 0 0 {name=l23 sig_type=std_logic lab=D1}
C {lab_wire.sym} -60 -220 0 0 {name=l24 sig_type=std_logic lab=D2}
C {lab_wire.sym} 170 190 0 0 {name=l25 sig_type=std_logic lab=E1}
T {MPD, PMOS bias diode,
10 uA per um} -900 -220 0 0 0.2 0.2 {}
T {MNP, 25 uA into
the PMOS diode} -900 300 0 0 0.2 0.2 {}
T {MR1, replica of the folding source at 1.1 times
the width of its 12.5 uA: sits at the saturation edge} -580 -380 0 0 0.2 0.2 {}
T {MR2, cascode bias diode, dense so
the folding sources keep some Vsd} -580 -130 0 0 0.2 0.2 {}
T {MNC, 12.5 uA for
the cascode bias} -580 300 0 0 0.2 0.2 {}
T {M1, pair, reference side
(mirror side)} -440 150 0 0 0.2 0.2 {}
T {M2, pair, input side (output side),
so OUT falls when IN rises} -100 40 0 0 0.2 0.2 {}
T {MT, tail, 120 uA from
the ota's 50 uA diode} -150 300 0 0 0.2 0.2 {}
T {MS1, MS2, folding sources, about 150 uA:
60 uA of pair, the rest for the cascode's gm} 340 -370 0 0 0.2 0.2 {}
T {MC1, MC2, cascodes, short
for a high pole at D1} 340 -130 0 0 0.2 0.2 {}
T {MM1, MM2, mirror, small
for a high pole at E1} 340 300 0 0 0.2 0.2 {}
