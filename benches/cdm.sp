SUBIN input gate voltage under a 1.4 A, 200 ps, 1 ns pulse into PADP

.include ../spice/subin.sp

* 50 ohm line source, 200 ps edges, 1 ns flat top
VPULSE SRC 0 pulse(0 78 100p 200p 200p 1n 10n)
RSRC SRC PADP 50

* unpowered chip, VSS the reference, other pins floating
RPADN PADN 0 1g
ROUTP OUTP 0 1g
ROUTN OUTN 0 1g
RVOCM VOCM 0 1g
RIBIAS IBIAS 0 1g
RVDD VDD 0 1g

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save i(VPULSE) v(PADP) v(xdut.xcore.sump) v(VDD)

.control
tran 2p 3n
let to_vss = abs(v(xdut.xcore.sump))
let to_vdd = abs(v(xdut.xcore.sump) - v(VDD))
let gate_peak_v = max(vecmax(to_vss), vecmax(to_vdd))
let pulse_a = vecmax(-i(VPULSE))
print gate_peak_v pulse_a
.endc
.end
