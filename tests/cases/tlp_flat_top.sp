* Top of the extracted-cell reader test

.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS
XOTA LINEP LINEN OUTP VDD_A VSS_A ota
R1 PADP LINEP 1
R2 PADN LINEN 1
R3 VDD VDD_A 0.2
R4 VSS_A VSS 0.2
.ends subin
