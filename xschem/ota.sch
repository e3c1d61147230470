v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -380 200 0 0 {name=p1 lab=SUMP}
C {iopin.sym} 230 260 0 0 {name=p2 lab=SUMN}
C {iopin.sym} 800 -80 0 1 {name=p3 lab=OUTP}
C {iopin.sym} 800 -120 0 1 {name=p4 lab=OUTN}
C {iopin.sym} 800 200 0 1 {name=p5 lab=CMC}
C {iopin.sym} -900 240 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} 220 -320 0 0 {name=p9 lab=FP}
C {iopin.sym} 800 -380 0 1 {name=p10 lab=FN}
C {iopin.sym} 420 -300 0 0 {name=p11 lab=GP}
C {iopin.sym} 740 -300 0 1 {name=p12 lab=GN}
C {iopin.sym} -340 -340 0 1 {name=p13 lab=REF}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 420 0 0 {name=p8 lab=VSS}
T {Dummies at the ends of the input pair and of the folding source rows are
drawn only in the layout, with every terminal on the guard ring, so LVS
drops them.} -880 -640 0 0 0.25 0.25 {}
N -900 -520 -680 -520 {lab=VDD}
N -680 -520 -580 -520 {lab=VDD}
N -580 -520 -480 -520 {lab=VDD}
N -480 -520 -400 -520 {lab=VDD}
N -400 -520 20 -520 {lab=VDD}
N 20 -520 140 -520 {lab=VDD}
N -900 420 -780 420 {lab=VSS}
N -780 420 -680 420 {lab=VSS}
N -680 420 -580 420 {lab=VSS}
N -580 420 -480 420 {lab=VSS}
N -480 420 -180 420 {lab=VSS}
N -180 420 80 420 {lab=VSS}
N 80 420 360 420 {lab=VSS}
N 360 420 520 420 {lab=VSS}
N 520 420 640 420 {lab=VSS}

T {bias diode, unit, 50 uA} -880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 300 0 0 {name=MB0 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -780 300 0 1 {name=l1 lab=VSS}
N -900 240 -820 240 {lab=IBIAS}
N -820 240 -780 240 {lab=IBIAS}
N -780 240 -780 270 {lab=IBIAS}
N -820 240 -820 300 {lab=IBIAS}
N -780 330 -780 420 {lab=VSS}

T {unit mirror into
the PMOS diode} -760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=MB1 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -720 300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -680 300 0 1 {name=l3 lab=VSS}
N -680 330 -680 420 {lab=VSS}

T {PMOS bias diode,
50 uA, L 0.2 um} -780 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=MPB0 model=sg13_lv_pmos w=10u l=0.2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -680 -400 0 1 {name=l4 lab=VDD}
N -680 -430 -680 -520 {lab=VDD}
N -720 -400 -720 -340 {lab=VBP}
N -720 -340 -680 -340 {lab=VBP}
N -680 -370 -680 -340 {lab=VBP}
N -680 -340 -680 270 {lab=VBP}
C {lab_pin.sym} -720 -340 0 0 {name=l5 lab=VBP}

T {50 uA for the
NMOS cascode
bias, L 0.2 um} -640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=MPB1 model=sg13_lv_pmos w=10u l=0.2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -620 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -580 -400 0 1 {name=l7 lab=VDD}
N -580 -430 -580 -520 {lab=VDD}
N -580 -370 -580 120 {lab=VCN}
N -580 120 -580 150 {lab=VCN}

T {NMOS cascode replica
near the cascode density} -660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 180 0 0 {name=MRN1 model=sg13_lv_nmos w=4.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -580 180 0 1 {name=l8 lab=VSS}
N -620 180 -620 120 {lab=VCN}
N -620 120 -580 120 {lab=VCN}
C {lab_pin.sym} -620 120 0 0 {name=l9 lab=VCN}
N -580 210 -580 270 {lab=RN}
C {lab_wire.sym} -580 240 0 0 {name=l54 lab=RN}

T {sink replica, 1.16 units,
edge of saturation} -660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MRN2 model=sg13_lv_nmos w=2.9u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} -580 300 0 1 {name=l11 lab=VSS}
N -580 330 -580 420 {lab=VSS}

T {folding source
replica, 1.1 diode
widths, L 0.2 um} -540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=MRP1 model=sg13_lv_pmos w=11u l=0.2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -400 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} -480 -400 0 1 {name=l13 lab=VDD}
N -480 -430 -480 -520 {lab=VDD}
N -480 -370 -480 -340 {lab=REF}
N -480 -340 -480 -310 {lab=REF}
C {lab_wire.sym} -480 -355 0 0 {name=l53 lab=REF}
N -480 -340 -400 -340 {lab=REF}
N -400 -340 -340 -340 {lab=REF}

T {REF to VDD, about 0.5 pF, holds
REF still for the boosters'
common-mode loop} -380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -370 2 0 {name=CREF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N -400 -400 -400 -520 {lab=VDD}

T {cascode replica, wide enough
to lift REF, the folding nodes'
set point, for the cascodes'
room at 1.08 V} -460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -280 0 0 {name=MRP2 model=sg13_lv_pmos w=16u l=0.3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} -480 -280 0 1 {name=l14 lab=VDD}
N -520 -280 -520 -220 {lab=VCP}
N -520 -220 -480 -220 {lab=VCP}
N -480 -250 -480 -220 {lab=VCP}
N -480 -220 -480 270 {lab=VCP}
C {lab_pin.sym} -520 -220 0 0 {name=l15 lab=VCP}

T {unit sink for the
PMOS cascode bias} -460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=MB2 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -520 300 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} -480 300 0 1 {name=l17 lab=VSS}
N -480 330 -480 420 {lab=VSS}

N -380 200 -180 200 {lab=SUMP}
N -180 200 -80 200 {lab=SUMP}
N -80 200 -20 200 {lab=SUMP}

T {gate clamp to VDD, 10 um
holds the gate at 1 A} -300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=DPP model=sg13_hv_pmos w=10u l=0.4u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -180 70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -180 100 0 1 {name=l20 lab=VDD}
N -180 130 -180 200 {lab=SUMP}

T {gate clamp to VSS, 10 um
holds the gate at 1 A} -300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=DNP model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l22 lab=VSS}
N -180 270 -180 200 {lab=SUMP}
N -180 330 -180 420 {lab=VSS}

T {lift, 66 uA raises
the summing node 0.2 V} -120 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MLP model=sg13_lv_pmos w=13.2u l=0.2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} -80 70 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -80 100 0 1 {name=l25 lab=VDD}
N -80 130 -80 200 {lab=SUMP}

T {input pair, 8 mS at 0.7 mA,
L 0.2 um for gm/(2 pi Cin)} -40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1P model=sg13_lv_nmos w=66u l=0.2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 1 {name=M1N model=sg13_lv_nmos w=66u l=0.2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 140 200 0 0 {name=l27 lab=VSS}
N 20 230 80 230 {lab=TAIL}
N 80 230 140 230 {lab=TAIL}
N 80 230 80 290 {lab=TAIL}
C {lab_wire.sym} 80 260 0 0 {name=l55 lab=TAIL}

T {tail, 34 units,
1.5 mA} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 320 0 0 {name=MT model=sg13_lv_nmos w=85u l=0.3u ng=34 m=1 spiceprefix=X}
C {lab_pin.sym} 40 320 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 80 320 0 1 {name=l29 lab=VSS}
N 80 350 80 420 {lab=VSS}

T {folding sources, 23 diode widths for 1.15 mA, L 0.2 um
for less drain capacitance on the folding node; the
output branch's share sets the cascode's gm and so
the folding node's pole under the booster's loop} -40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MTP model=sg13_lv_pmos w=230u l=0.2u ng=40 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 20 -440 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -440 0 1 {name=MTN model=sg13_lv_pmos w=230u l=0.2u ng=40 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -440 0 1 {name=l32 lab=VBP}
C {lab_pin.sym} 140 -440 0 0 {name=l33 lab=VDD}
N 20 -470 20 -520 {lab=VDD}
N 140 -470 140 -520 {lab=VDD}
N 20 -410 20 -360 {lab=FP}
N 20 -360 20 170 {lab=FP}
N 20 -360 260 -360 {lab=FP}
N 260 -360 520 -360 {lab=FP}
N 260 -360 260 -320 {lab=FP}
N 220 -320 260 -320 {lab=FP}
N 520 -360 520 -330 {lab=FP}
N 140 -410 140 -380 {lab=FN}
N 140 -380 140 170 {lab=FN}
N 140 -380 640 -380 {lab=FN}
N 640 -380 640 -330 {lab=FN}
N 640 -380 800 -380 {lab=FN}
C {lab_wire.sym} 330 -380 0 0 {name=l56 lab=FN}
C {lab_wire.sym} 330 -360 0 0 {name=l57 lab=FP}

N 180 200 230 200 {lab=SUMN}
N 230 200 280 200 {lab=SUMN}
N 280 200 360 200 {lab=SUMN}
N 230 200 230 260 {lab=SUMN}

T {lift, 66 uA} 200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 1 {name=MLN model=sg13_lv_pmos w=13.2u l=0.2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l34 lab=VBP}
C {lab_pin.sym} 280 70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l36 lab=VDD}
N 280 130 280 200 {lab=SUMN}

T {gate clamp to VDD} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 100 0 1 {name=DPN model=sg13_hv_pmos w=10u l=0.4u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 400 100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 360 70 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 360 100 0 0 {name=l39 lab=VDD}
N 360 130 360 200 {lab=SUMN}

T {gate clamp to VSS} 380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 300 0 1 {name=DNN model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 400 300 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 360 300 0 0 {name=l41 lab=VSS}
N 360 270 360 200 {lab=SUMN}
N 360 330 360 420 {lab=VSS}

T {PMOS cascodes, gates from the boosters,
L 0.13 um for a high pole at the folding node} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MCPP model=sg13_lv_pmos w=100u l=0.13u ng=20 m=1 spiceprefix=X}
N 420 -300 480 -300 {lab=GP}
C {lab_pin.sym} 520 -300 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 1 {name=MCPN model=sg13_lv_pmos w=100u l=0.13u ng=20 m=1 spiceprefix=X}
N 680 -300 740 -300 {lab=GN}
C {lab_pin.sym} 640 -300 0 0 {name=l45 lab=VDD}
N 520 -270 520 -120 {lab=OUTN}
N 520 -120 520 30 {lab=OUTN}
N 520 -120 800 -120 {lab=OUTN}
N 640 -270 640 -80 {lab=OUTP}
N 640 -80 640 30 {lab=OUTP}
N 640 -80 800 -80 {lab=OUTP}

T {NMOS cascodes, L 0.3 um
for output resistance} 700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MCNP model=sg13_lv_nmos w=27u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 520 60 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 1 {name=MCNN model=sg13_lv_nmos w=27u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 60 0 1 {name=l48 lab=VCN}
C {lab_pin.sym} 640 60 0 0 {name=l49 lab=VSS}
N 520 90 520 170 {lab=XN}
C {lab_wire.sym} 520 130 0 0 {name=l58 lab=XN}
N 640 90 640 170 {lab=XP}
C {lab_wire.sym} 640 130 0 0 {name=l59 lab=XP}

T {sinks, 5.28 units of the cmfb control
diode, so the cmfb's servo stays near
its set point with the boosted outputs} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MSP model=sg13_lv_nmos w=13.2u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l50 lab=CMC}
C {lab_pin.sym} 520 200 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 1 {name=MSN model=sg13_lv_nmos w=13.2u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 200 0 0 {name=l52 lab=VSS}
N 680 200 800 200 {lab=CMC}
N 520 230 520 420 {lab=VSS}
N 640 230 640 420 {lab=VSS}
