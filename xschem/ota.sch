v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=SUMN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=CMC}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
T {input pair, 8 mS at 0.7 mA, L of 0.2 um keeps gm/(2 pi Cin) above 11 GHz} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1P model=sg13_lv_nmos w=66u l=0.2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SUMP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, 8 mS at 0.7 mA, L of 0.2 um keeps gm/(2 pi Cin) above 11 GHz} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1N model=sg13_lv_nmos w=66u l=0.2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=SUMN}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {tail, 32 bias units, 1.4 mA at its 0.25 V drain} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT model=sg13_lv_nmos w=80u l=0.3u ng=32 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {folding source, 20 diode widths for 1.0 mA, long and wide for a low gds at 0.25 V} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MTP model=sg13_lv_pmos w=300u l=0.3u ng=60 m=1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
T {folding source, 20 diode widths for 1.0 mA, long and wide for a low gds at 0.25 V} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MTN model=sg13_lv_pmos w=300u l=0.3u ng=60 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=FN}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
T {PMOS cascode, wide so it stays saturated at the output peak at 1.08 V} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MCPP model=sg13_lv_pmos w=120u l=0.3u ng=24 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
T {PMOS cascode, wide so it stays saturated at the output peak at 1.08 V} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MCPN model=sg13_lv_pmos w=120u l=0.3u ng=24 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=FN}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {NMOS cascode, L of 0.3 um for output resistance} 220 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MCNP model=sg13_lv_nmos w=27u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 280 290 0 1 {name=l31 lab=XN}
C {lab_pin.sym} 280 260 0 1 {name=l32 lab=VSS}
T {NMOS cascode, L of 0.3 um for output resistance} 480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MCNN model=sg13_lv_nmos w=27u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 500 260 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 540 290 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 540 260 0 1 {name=l36 lab=VSS}
T {sink, 6 units of the cmfb control diode} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MSP model=sg13_lv_nmos w=15u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 760 260 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 800 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l40 lab=VSS}
T {sink, 6 units of the cmfb control diode} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MSN model=sg13_lv_nmos w=15u l=0.3u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=XP}
C {lab_pin.sym} 1020 260 0 0 {name=l42 lab=CMC}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l44 lab=VSS}
T {common-mode lift, 67 uA lifts the summing node 0.2 V} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MLP model=sg13_lv_pmos w=20u l=0.3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l45 lab=SUMP}
C {lab_pin.sym} 1280 260 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1320 260 0 1 {name=l48 lab=VDD}
T {common-mode lift, 67 uA lifts the summing node 0.2 V} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MLN model=sg13_lv_pmos w=20u l=0.3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=SUMN}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
T {bias diode, unit, 50 uA from IBIAS} 220 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MB0 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l53 lab=IBIAS}
C {lab_pin.sym} 240 520 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 280 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 280 520 0 1 {name=l56 lab=VSS}
T {unit mirror into the PMOS bias diode} 480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MB1 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 500 520 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 540 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 540 520 0 1 {name=l60 lab=VSS}
T {PMOS bias diode, 50 uA} 740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MPB0 model=sg13_lv_pmos w=15u l=0.3u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 760 520 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 800 490 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 800 520 0 1 {name=l64 lab=VDD}
T {folding source replica, 1.1 diode widths so it sits at the edge of saturation} 1000 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MRP1 model=sg13_lv_pmos w=16.5u l=0.3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l65 lab=RP}
C {lab_pin.sym} 1020 520 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1060 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l68 lab=VDD}
T {cascode replica at twice the cascode current density, sets the folding node 0.2 to 0.25 V below VDD} 1260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MRP2 model=sg13_lv_pmos w=12u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l69 lab=VCP}
C {lab_pin.sym} 1280 520 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 1320 490 0 1 {name=l71 lab=RP}
C {lab_pin.sym} 1320 520 0 1 {name=l72 lab=VDD}
T {unit sink for the PMOS cascode bias} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MB2 model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VCP}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=IBIAS}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
T {50 uA for the NMOS cascode bias} 220 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MPB1 model=sg13_lv_pmos w=15u l=0.3u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l77 lab=VCN}
C {lab_pin.sym} 240 780 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 280 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 280 780 0 1 {name=l80 lab=VDD}
T {NMOS cascode replica near the cascode current density} 480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MRN1 model=sg13_lv_nmos w=4.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l81 lab=VCN}
C {lab_pin.sym} 500 780 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 540 810 0 1 {name=l83 lab=RN}
C {lab_pin.sym} 540 780 0 1 {name=l84 lab=VSS}
T {sink replica, 1.16 units so it sits at the edge of saturation} 740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MRN2 model=sg13_lv_nmos w=2.9u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l85 lab=RN}
C {lab_pin.sym} 760 780 0 0 {name=l86 lab=IBIAS}
C {lab_pin.sym} 800 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 800 780 0 1 {name=l88 lab=VSS}
T {gate clamp to VDD, 10 um so the gate stays near the rail at 1 A (a minimum device let it go 1.3 V past)} 1000 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 780 0 0 {name=DPP model=sg13_hv_pmos w=10u l=0.4u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l89 lab=SUMP}
C {lab_pin.sym} 1020 780 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1060 750 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 780 0 1 {name=l92 lab=VDD}
T {gate clamp to VDD, 10 um so the gate stays near the rail at 1 A (a minimum device let it go 1.3 V past)} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 780 0 0 {name=DPN model=sg13_hv_pmos w=10u l=0.4u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 810 0 1 {name=l93 lab=SUMN}
C {lab_pin.sym} 1280 780 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1320 750 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1320 780 0 1 {name=l96 lab=VDD}
T {gate clamp to VSS, 10 um so the gate stays near the rail at 1 A (a minimum device let it go 1.3 V past)} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=DNP model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=SUMP}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
T {gate clamp to VSS, 10 um so the gate stays near the rail at 1 A (a minimum device let it go 1.3 V past)} 220 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1040 0 0 {name=DNN model=sg13_hv_nmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 1 {name=l101 lab=SUMN}
C {lab_pin.sym} 240 1040 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 280 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 280 1040 0 1 {name=l104 lab=VSS}
