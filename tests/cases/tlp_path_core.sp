* subin_core, extracted by Magic (a small stand-in for the tlp bench's path tests)
.subckt subin_core PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD VSS
X0 PADP VDD VDD VDD sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X1 VDD VDD PADP VDD sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X2 PADP VDD VDD VDD
+ sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X3 PADP VSS VSS VSS sg13_hv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.45u pre_layout=0
X4 PADN VDD VDD VDD sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X5 PADN VSS VSS VSS sg13_hv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.45u pre_layout=0
X6 LINEP VDD VDD VDD sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X7 LINEP VSS VSS VSS sg13_hv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.45u pre_layout=0
X8 LINEN VDD VDD VDD sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.4u pre_layout=0
X9 LINEN VSS VSS VSS sg13_hv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.45u pre_layout=0
X10 VDD xclamp_gate VSS VSS sg13_hv_nmos w=20u l=0.45u ng=1 m=500
XP1 PADP VDD VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2 m=100
XP2 PADP VSS VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2 m=100
XL1 LINEP VDD VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2 m=50
XL2 LINEP VSS VSS VSS sg13_hv_nmos w=7u l=0.45u ng=2 m=50
X11 xclamp_gate xclamp_trig VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=50
X12 xclamp_gate xclamp_trig VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
X13 VDD xclamp_trig VSS rhigh w=0.5u l=62u m=1 b=0
X14 xclamp_trig VSS cap_cmim w=26u l=26u m=1
X15 sump VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
X16 sump VDD VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2
X17 OUTP sump VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
X18 OUTN sumn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
X19 sump LINEP VSS rppd w=1u l=15u
X20 sumn LINEN VSS rppd w=1u l=15u
Cw0 PADP VSS 1e-15
Cw1 VDD VSS 1e-12
Cw2 xclamp_gate VDD 1e-15
Cw3 sump VSS 1e-15
Cw4 LINEN VDD 1e-15
.ends subin_core
