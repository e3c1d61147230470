v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -700 -200 -620 -200 {lab=OUTP}
N -620 -200 -590 -200 {lab=OUTP}
N -620 -260 -620 -200 {lab=OUTP}
N -620 -260 -590 -260 {lab=OUTP}
N -530 -200 -500 -200 {lab=CMS}
N -530 -260 -500 -260 {lab=CMS}
N -500 -260 -500 -200 {lab=CMS}
N -500 -200 -500 -100 {lab=CMS}
N -700 0 -620 0 {lab=OUTN}
N -620 0 -590 0 {lab=OUTN}
N -620 0 -620 60 {lab=OUTN}
N -620 60 -590 60 {lab=OUTN}
N -530 0 -500 0 {lab=CMS}
N -530 60 -500 60 {lab=CMS}
N -500 0 -500 60 {lab=CMS}
N -500 -100 -500 0 {lab=CMS}
N -500 -100 -360 -100 {lab=CMS}
N -360 -100 -360 100 {lab=CMS}
N -360 100 -320 100 {lab=CMS}
N -280 -220 -280 -190 {lab=DA}
N -280 -190 -280 70 {lab=DA}
N -320 -250 -340 -250 {lab=DA}
N -340 -250 -340 -190 {lab=DA}
N -340 -190 -280 -190 {lab=DA}
N -340 -320 -340 -250 {lab=DA}
N -340 -320 20 -320 {lab=DA}
N 20 -320 20 -250 {lab=DA}
N 20 -250 40 -250 {lab=DA}
N -120 -220 -120 -190 {lab=DB}
N -120 -190 -120 70 {lab=DB}
N -80 -250 -60 -250 {lab=DB}
N -60 -250 -60 -190 {lab=DB}
N -60 -190 -120 -190 {lab=DB}
N -280 130 -280 180 {lab=CT}
N -280 180 -180 180 {lab=CT}
N -180 180 -120 180 {lab=CT}
N -120 130 -120 180 {lab=CT}
N -180 180 -180 220 {lab=CT}
N 80 -220 80 60 {lab=CMC}
N 80 60 80 120 {lab=CMC}
N 40 150 20 150 {lab=CMC}
N 20 150 20 60 {lab=CMC}
N 20 60 80 60 {lab=CMC}
N 280 -220 280 -190 {lab=DS}
N 280 -190 280 120 {lab=DS}
N 240 -250 220 -250 {lab=DS}
N 220 -250 220 -190 {lab=DS}
N 220 -190 280 -190 {lab=DS}
N 420 -250 440 -250 {lab=DS}
N 440 -250 440 -320 {lab=DS}
N 440 -320 220 -320 {lab=DS}
N 220 -320 220 -250 {lab=DS}
N 380 -220 380 -100 {lab=SRV}
N 380 -100 380 120 {lab=SRV}
N 380 -100 480 -100 {lab=SRV}
N 480 -100 520 -100 {lab=SRV}
N 520 -100 560 -100 {lab=SRV}
N 560 -100 600 -100 {lab=SRV}
N 600 -100 640 -100 {lab=SRV}
N 640 -100 640 -250 {lab=SRV}
N 480 -170 480 -100 {lab=SRV}
N 520 -170 520 -100 {lab=SRV}
N 560 -170 560 -100 {lab=SRV}
N 600 -170 600 -100 {lab=SRV}
N 280 180 280 230 {lab=ST}
N 280 230 350 230 {lab=ST}
N 350 230 380 230 {lab=ST}
N 380 230 380 180 {lab=ST}
N 350 230 350 270 {lab=ST}
N 680 -220 680 0 {lab=CMC}
N 680 0 760 0 {lab=CMC}
N -700 -400 -280 -400 {lab=VDD}
N -280 -400 -120 -400 {lab=VDD}
N -120 -400 80 -400 {lab=VDD}
N 80 -400 280 -400 {lab=VDD}
N 280 -400 380 -400 {lab=VDD}
N 380 -400 480 -400 {lab=VDD}
N 480 -400 520 -400 {lab=VDD}
N 520 -400 560 -400 {lab=VDD}
N 560 -400 600 -400 {lab=VDD}
N 600 -400 680 -400 {lab=VDD}
N -280 -280 -280 -400 {lab=VDD}
N -120 -280 -120 -400 {lab=VDD}
N 80 -280 80 -400 {lab=VDD}
N 280 -280 280 -400 {lab=VDD}
N 380 -280 380 -400 {lab=VDD}
N 480 -230 480 -400 {lab=VDD}
N 520 -230 520 -400 {lab=VDD}
N 560 -230 560 -400 {lab=VDD}
N 600 -230 600 -400 {lab=VDD}
N 680 -280 680 -400 {lab=VDD}
N -700 400 -180 400 {lab=VSS}
N -180 400 80 400 {lab=VSS}
N 80 400 350 400 {lab=VSS}
N -180 280 -180 400 {lab=VSS}
N 80 180 80 400 {lab=VSS}
N 350 330 350 400 {lab=VSS}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -700 0 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -700 160 0 0 {name=p3 lab=VOCM}
C {iopin.sym} 760 0 0 1 {name=p4 lab=CMC}
C {iopin.sym} -700 250 0 0 {name=p5 lab=VBN}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 400 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -500 -100 0 0 {name=l1 lab=CMS}
C {lab_pin.sym} 420 150 0 1 {name=l2 lab=CMS}
C {lab_pin.sym} -80 100 0 1 {name=l3 lab=VOCM}
C {lab_pin.sym} 240 150 0 0 {name=l4 lab=VOCM}
C {lab_pin.sym} -220 250 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 310 300 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=CMC}
C {lab_pin.sym} -280 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 80 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 150 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 350 300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -280 -250 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -120 -250 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 80 -250 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -250 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 680 -250 0 1 {name=l20 lab=VDD}
C {lab_wire.sym} -250 180 0 0 {name=l21 sig_type=std_logic lab=CT}
C {lab_wire.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=ST}
C {lab_wire.sym} 250 -190 0 0 {name=l23 sig_type=std_logic lab=DS}
C {lab_wire.sym} 430 -100 0 0 {name=l24 sig_type=std_logic lab=SRV}
C {lab_wire.sym} -310 -190 0 0 {name=l25 sig_type=std_logic lab=DA}
C {lab_wire.sym} -90 -190 0 0 {name=l26 sig_type=std_logic lab=DB}
C {sg13g2_pr/rhigh.sym} -560 -200 3 0 {name=RSP w=0.5u l=57u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -560 -260 3 0 {name=CSP model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -560 0 3 0 {name=RSN w=0.5u l=57u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -560 60 3 0 {name=CSN model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MA model=sg13_lv_nmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=MB model=sg13_lv_nmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=MT model=sg13_lv_nmos w=5u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=PA model=sg13_lv_pmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 1 {name=PB model=sg13_lv_pmos w=10u l=0.3u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -250 0 0 {name=PC model=sg13_lv_pmos w=6u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 0 {name=ND model=sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 150 0 0 {name=MSA model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 1 {name=MSB model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 300 0 0 {name=MST model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -250 0 0 {name=PSD model=sg13_lv_pmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 1 {name=PSM model=sg13_lv_pmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -200 2 0 {name=CH1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -200 2 0 {name=CH2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -200 2 0 {name=CH3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -200 2 0 {name=CH4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -250 0 0 {name=PTR model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
T {sense, about 165 kohm, 150 kohm or more at ff_cold} -640 -150 0 0 0.2 0.2 {}
T {sense bypass, about 14 fF, sized for pm_cm with the boosted outputs (71 deg at ff_cold, 56 with 2 um).
Each output carries it as differential load} -640 -340 0 0 0.2 0.2 {}
T {sense, as RSP, bypass as CSP} -640 100 0 0 0.2 0.2 {}
T {fast error pair, 40 uA each} -340 20 0 0 0.2 0.2 {}
T {tail, 2 bias units, 80 uA at its 0.2 V drain} -240 300 0 0 0.2 0.2 {}
T {pair loads} -260 -300 0 0 0.2 0.2 {}
T {mirror into the control diode, 0.6 of the load so the trim always adds current} 0 -370 0 0 0.2 0.2 {}
T {control diode, unit of the ota sinks} 100 160 0 0 0.2 0.2 {}
T {servo pair, 5 uA each, long for a low gm} 240 60 0 0 0.2 0.2 {}
T {servo tail, about 10 uA} 370 300 0 0 0.2 0.2 {}
T {servo load diode and mirror} 240 -300 0 0 0.2 0.2 {}
T {servo integrator, 4 x 18 um units, about 2 pF to VDD (PTR source rail, so supply steps do not move the trim), unity gain near 5 MHz} 470 -150 0 0 0.2 0.2 {}
T {servo trim into the control diode, L of 1 um matches the PSD current density so SRV settles near its diode} 600 -300 0 0 0.2 0.2 {}
