SUBIN idle supply power

.include ../spice/subin.sp

* supply, bias and reference
VDD VDD 0 {vdd}
IB 0 IBIAS 50u
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode, idle
VSP SP 0 0.6
VSN SN 0 0.6
RSP SP PADP 50
RSN SN PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save v(VDD) i(VDD) v(IBIAS)

* The bias pin's share is the power that the bench's current source
* delivers into the pin, less what its 10 Mohm takes.
.control
tran 1n 2u
let p_supply = -v(VDD)*i(VDD)
let p_bias = v(IBIAS)*(50u - v(IBIAS)/10Meg)
meas tran p_supply_avg avg p_supply from=1u to=2u
meas tran p_bias_avg avg p_bias from=1u to=2u
let power_mw = 1e3*(p_supply_avg + p_bias_avg)
print power_mw
.endc
.end
