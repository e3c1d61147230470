* Top of the tlp netlist reader test

.include tlp_hier_cells.sp
.global GREF

.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS
XS LINEP LINEN OUTP VDD_A VSS_A stage
XM4 OUTN VOCM GREF VSS_A sg13_lv_pmos w = 1u l = 0.13u $ spaces around = and a comment
R1 PADP LINEP 1
L1 PADN LINEN 1n
XH PADP VDD VDD VDD sg13_hv_pmos w=1u l=0.4u
XRA VDD VDD_A Rparasitic r=0.2
XRB VSS_A VSS Rparasitic r=0.2
.ends subin
