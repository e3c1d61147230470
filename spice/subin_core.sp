* SUBIN core: every block inside the drawn core, as the layout connects them

.subckt subin_core PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD VSS

* pad stages
XESDPP PADP VDD VSS esd_pad
XESDPN PADN VDD VSS esd_pad

* line stages and termination
XESDLP LINEP VDD VSS esd_line
XESDLN LINEN VDD VSS esd_line
XTERM LINEP LINEN VSS termination

* amplifier
XOTA SUMP SUMN OUTP OUTN CMC IBIAS FP FN GP GN REF VDD VSS ota
XBP FP REF GP IBIAS VDD VSS booster
XBN FN REF GN IBIAS VDD VSS booster
XCMFB OUTP OUTN VOCM CMC IBIAS VDD VSS cmfb
XFB LINEP LINEN SUMP SUMN OUTP OUTN VSS feedback

* rail clamp
XCLAMP VDD VSS rail_clamp
.ends subin_core
