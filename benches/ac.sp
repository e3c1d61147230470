SUBIN closed-loop bandwidth from the pads

.include ../spice/subin.sp

* Direct Newton does not find the powered core's operating point, so go
* to gmin stepping at once (doc/notes/ci-time.md).
.option noopiter

* supply, bias and reference
VDD VDD 0 {vdd}
.param ibias=50u
IB 0 IBIAS {ibias}
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode
VSP SP 0 dc 0.6 ac 0.5
VSN SN 0 dc 0.6 ac 0.5 180
RSP SP PADP 50
RSN SN PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save v(PADP) v(PADN) v(OUTP) v(OUTN)
.save v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.cmc)
.save v(xdut.xcore.fp) v(xdut.xcore.fn) v(xdut.xcore.ref)

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let sum_cm_v = (v(xdut.xcore.sump) + v(xdut.xcore.sumn))/2
let cmc_v = v(xdut.xcore.cmc)
let fold_ref_mv = 1000*max(abs(v(xdut.xcore.fp) - v(xdut.xcore.ref)), abs(v(xdut.xcore.fn) - v(xdut.xcore.ref)))
print ocm_v sum_cm_v cmc_v fold_ref_mv

ac dec 40 1meg 10g
let gain = mag(v(OUTP, OUTN)/v(PADP, PADN))
let gain_db = db(gain)
wrdata ac_curve.txt gain_db
let edge = gain_db[0] - 3
meas ac bw_hz when gain_db=edge fall=1
let bw_mhz = bw_hz/1e6
let gain_lf = gain[0]
let peaking_db = vecmax(gain_db) - gain_db[0]
print bw_mhz gain_lf peaking_db
.endc
.end
