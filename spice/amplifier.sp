* SUBIN gain-of-two amplifier: folded-cascode ota, cmfb and feedback network

.subckt amplifier LINEP LINEN OUTP OUTN VOCM IBIAS VDD VSS
XOTA SUMP SUMN OUTP OUTN CMC IBIAS VDD VSS ota
XCMFB OUTP OUTN VOCM CMC IBIAS VDD VSS cmfb
XFB LINEP LINEN SUMP SUMN OUTP OUTN VSS feedback

* wire loads, estimated until the amplifier is drawn
XCWSP SUMP VSS cparasitic c=20f
XCWSN SUMN VSS cparasitic c=20f
XCWOP OUTP VSS cparasitic c=50f
XCWON OUTN VSS cparasitic c=50f
.ends amplifier
