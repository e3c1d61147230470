* ota, extracted by Magic
.subckt ota SUMP SUMN OUT VDD VSS
X0 a_10_20# SUMP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
X1 OUT SUMN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
X2 TAIL x1_bias VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
X3 a_10_20# a_10_20# VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
X4 SUMP VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
Cw0 SUMP VSS 1.5e-15
Cw1 a_10_20# OUT 2e-16
Rtie0 VDD VDD_1 1m
Rfloat0 x1_bias 0 1e15
.ends ota
