* Only sg13_hv devices
.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS
XMP PADP VDD VDD VDD sg13_hv_pmos w=200u l=0.4u ng=200 m=1
XMN PADP VSS VSS VSS sg13_hv_nmos w=200u l=0.45u ng=200 m=1
.ends subin
