SUBIN idle supply power

.include ../spice/subin.sp

* supply, bias and reference
VDD VDD 0 {vdd}
.param ibias=50u
IB 0 IBIAS {ibias}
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

* The transient starts from the operating point and the inputs are idle, so
* 1 us in 10 ns steps holds the same average as a longer, finer record.
* The bias pin's share is the power that the bench's current source
* delivers into the pin, less what its 10 Mohm takes.
.control
tran 10n 1u
let p_supply = -v(VDD)*i(VDD)
let p_bias = v(IBIAS)*(@IB[dc] - v(IBIAS)/10Meg)
meas tran p_supply_avg avg p_supply from=0.5u to=1u
meas tran p_bias_avg avg p_bias from=0.5u to=1u
let power_mw = 1e3*(p_supply_avg + p_bias_avg)
print power_mw
.endc
.end
