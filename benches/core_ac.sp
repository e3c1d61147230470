SUBIN core alone: closed-loop bandwidth from the line nodes

* supply, bias and reference
VDD VDD 0 {vdd}
IB 0 IBIAS 50u
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source on the line nodes; the pad stages sit at the
* same 0.6 V through 50 ohm, as the inductors would hold them
VSP SP 0 dc 0.6 ac 0.5
VSN SN 0 dc 0.6 ac 0.5 180
RSP SP LINEP 50
RSN SN LINEN 50
VPAD PADC 0 0.6
RPP PADC PADP 50
RPN PADC PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD 0 subin_core

.save v(LINEP) v(LINEN) v(OUTP) v(OUTN)

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
print ocm_v

ac dec 40 1meg 10g
let gain = mag(v(OUTP, OUTN)/v(LINEP, LINEN))
let gain_db = db(gain)
let edge = gain_db[0] - 3
meas ac bw_hz when gain_db=edge fall=1
let bw_mhz = bw_hz/1e6
let gain_lf = gain[0]
print bw_mhz gain_lf
.endc
.end
