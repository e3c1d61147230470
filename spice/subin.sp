* SUBIN protected 100 ohm differential input: bond pads, line inductors and the drawn core

.include line_inductor.sp
.include bond_pad.sp
.include subin_core.sp

.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS
XPADP PADP VSS bond_pad
XPADN PADN VSS bond_pad
XLP PADP LINEP line_inductor
XLN PADN LINEN line_inductor
XCORE PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD VSS subin_core
.ends subin
