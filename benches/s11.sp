SUBIN differential return loss at the pads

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

* 100 ohm differential port at 0.6 V common mode, 1 V differential drive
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

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let sum_cm_v = (v(xdut.xcore.sump) + v(xdut.xcore.sumn))/2
let cmc_v = v(xdut.xcore.cmc)
print ocm_v sum_cm_v cmc_v

* With a 1 V differential source behind 100 ohm, S11 = 2 V(PADP, PADN) - 1.
* Linear steps put a point exactly on 2 GHz, where the match is worst.
ac lin 400 10meg 2g
let s11_db = db(2*v(PADP, PADN) - 1)
wrdata s11_curve.txt s11_db
let s11_max_db = vecmax(s11_db)
print s11_max_db
.endc
.end
