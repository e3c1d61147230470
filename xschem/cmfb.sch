v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VOCM}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=CMC}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {sense, about 160 kohm} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RSP w=0.5u l=55u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMS}
T {sense, about 160 kohm} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RSN w=0.5u l=55u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=CMS}
T {sense bypass, about 60 fF} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=CMS}
T {sense bypass, about 60 fF} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CSN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=CMS}
T {fast error pair, 40 uA each} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MA model=sg13_lv_nmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=DA}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=CMS}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=CT}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {fast error pair, 40 uA each} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MB model=sg13_lv_nmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=VOCM}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=CT}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=VSS}
T {tail, 2 bias units, 80 uA at its 0.2 V drain} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MT model=sg13_lv_nmos w=5u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=CT}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {pair load} 220 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=PA model=sg13_lv_pmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l21 lab=DA}
C {lab_pin.sym} 240 260 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 280 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 280 260 0 1 {name=l24 lab=VDD}
T {pair load, dummy side} 480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=PB model=sg13_lv_pmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l25 lab=DB}
C {lab_pin.sym} 500 260 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 540 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 540 260 0 1 {name=l28 lab=VDD}
T {mirror into the control diode, 0.6 of the load so the trim always adds current} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=PC model=sg13_lv_pmos w=6u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l29 lab=CMC}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=DA}
C {lab_pin.sym} 800 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 800 260 0 1 {name=l32 lab=VDD}
T {control diode, unit of the ota sinks} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=ND model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=CMC}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=CMC}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l36 lab=VSS}
T {servo pair, 5 uA each, long for a low gm} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MSA model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l37 lab=DS}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=VOCM}
C {lab_pin.sym} 1320 290 0 1 {name=l39 lab=ST}
C {lab_pin.sym} 1320 260 0 1 {name=l40 lab=VSS}
T {servo pair, 5 uA each, long for a low gm} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MSB model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=SRV}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=CMS}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=ST}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {servo tail, about 10 uA} 220 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MST model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l45 lab=ST}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 280 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 280 520 0 1 {name=l48 lab=VSS}
T {servo load diode} 480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=PSD model=sg13_lv_pmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l49 lab=DS}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=DS}
C {lab_pin.sym} 540 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 540 520 0 1 {name=l52 lab=VDD}
T {servo load mirror} 740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=PSM model=sg13_lv_pmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l53 lab=SRV}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=DS}
C {lab_pin.sym} 800 490 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 800 520 0 1 {name=l56 lab=VDD}
T {servo integrator, about 2 pF to VDD (PTR source rail, so supply steps do not move the trim), unity gain near 5 MHz} 1000 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l57 lab=SRV}
C {lab_pin.sym} 1040 550 0 0 {name=l58 lab=VDD}
T {servo trim into the control diode, L of 1 um matches the PSD current density so SRV settles near its diode} 1260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=PTR model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l59 lab=CMC}
C {lab_pin.sym} 1280 520 0 0 {name=l60 lab=SRV}
C {lab_pin.sym} 1320 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1320 520 0 1 {name=l62 lab=VDD}
