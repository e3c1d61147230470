SUBIN output common mode after a supply ramp from 0

.include ../spice/subin.sp

* 10 us supply ramp from 0, bias and reference present throughout
VDD VDD 0 pwl(0 0 10u {vdd})
.param ibias=50u
IB 0 IBIAS {ibias}
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode
VSP SP 0 0.6
VSN SN 0 0.6
RSP SP PADP 50
RSN SN PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save v(OUTP) v(OUTN) v(VOCM)

* Largest step 100 ns: the ramp and the servo's settling are slow, and the
* error control still shortens the step wherever the circuit moves faster.
.control
tran 5n 12u 0 100n uic
let ocm = (v(OUTP) + v(OUTN))/2
meas tran ocm_end find ocm at=12u
meas tran vocm_end find v(VOCM) at=12u
let ocm_error_mv = 1e3*abs(ocm_end - vocm_end)
print ocm_error_mv
.endc
.end
