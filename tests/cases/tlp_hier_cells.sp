* Cells for the tlp netlist reader test

.subckt pair INP INN OUT VDD VSS
XM1 OUT INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 OUT2 INN TAIL VSS
+ sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP OUT OUT2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDP INP VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRT TAIL VSS VSS rppd w=1u l=10u m=1 b=0
.ends pair

.subckt stage LINEP LINEN OUT VDD VSS
XP LINEP LINEN MID VDD VSS pair
* source to ground, bulk to the port
XM3 OUT MID 0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC1 OUT VSS cap_cmim w=5u l=5u m=1
.ends stage
