* subin_core
.subckt subin_core PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD VSS
XESDPP PADP VDD VSS esd_pad
XESDPN PADN VDD VSS esd_pad
XESDLP LINEP VDD VSS esd_line
XESDLN LINEN VDD VSS esd_line
XTERM LINEP LINEN VSS termination
XOTA SUMP SUMN OUTP OUTN CMC IBIAS VDD VSS ota
XCLAMP VDD VSS rail_clamp
.ends subin_core

.subckt esd_pad PAD VDD VSS
XMP PAD VDD VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2 m=100
XMN PAD VSS VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2 m=100
.ends
