SUBIN differential output offset

.include ../spice/subin.sp

* Direct Newton does not find the powered core's operating point, so go
* to gmin stepping at once (doc/notes/ci-time.md).
.option noopiter

* supply, bias and reference
VDD VDD 0 {vdd}
IB 0 IBIAS 50u
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode, no signal
VSP SP 0 0.6
VSN SN 0 0.6
RSP SP PADP 50
RSN SN PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save v(OUTP) v(OUTN)
.save v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.cmc)

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let sum_cm_v = (v(xdut.xcore.sump) + v(xdut.xcore.sumn))/2
let cmc_v = v(xdut.xcore.cmc)
let out_offset_mv = 1e3*(v(OUTP) - v(OUTN))
print ocm_v sum_cm_v cmc_v out_offset_mv
.endc
.end
