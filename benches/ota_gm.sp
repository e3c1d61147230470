SUBIN ota short-circuit differential transconductance

* The summing nodes sit at the lifted common mode that the whole input
* settles to (0.788 V at tt, ss_hot and ff_cold). The outputs are held at
* the output common mode, so the differential current into their sources
* is the pair's signal current that reaches the PMOS cascodes.

VDD VDD 0 {vdd}
IB 0 IBIAS 50u

* CMC as the common-mode loop sets it in the whole input at tt; the sinks
* carry no signal, so the figure does not depend on it
VCMC CMC 0 0.51

* inputs: common mode and a differential step of 10 mV
VCM CM 0 0.788
VIP SUMP CM 0
EIN SUMN CM SUMP CM -1

VOP OUTP 0 0.6
VON OUTN 0 0.6

XDUT SUMP SUMN OUTP OUTN CMC IBIAS FP FN GP GN REF VDD 0 ota

* gain boosters of the PMOS cascodes, as in the core
XBP FP REF GP IBIAS VDD 0 booster
XBN FN REF GN IBIAS VDD 0 booster

.save v(SUMP) v(SUMN) i(VOP) i(VON)

.control
dc VIP -2.5m 2.5m 5m
* i(VOP) is the current that the ota drives out of OUTP into the source
let i_diff = i(VOP) - i(VON)
let v_diff = v(SUMP) - v(SUMN)
let gm_ms = 1e3*(i_diff[1] - i_diff[0])/(v_diff[1] - v_diff[0])
print gm_ms
.endc
.end
