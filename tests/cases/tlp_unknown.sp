* A subcircuit that nothing defines
.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS
XM1 OUTP PADP VSS VSS sg13_lv_nmos w=2u l=0.13u
XA PADN OUTN VDD VSS mystery_cell
.ends subin
