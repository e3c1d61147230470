SUBIN cmfb sense resistance

* 10 mV across the two sense resistors in series through the sense node, with
* the bias off, so each resistor is half the resistance from OUTP to OUTN
VDD VDD 0 {vdd}
VCM VOCM 0 {vdd/2}
VBN VBN 0 0
VP OUTP 0 {vdd/2 + 5m}
VN OUTN 0 {vdd/2 - 5m}

XDUT OUTP OUTN VOCM CMC VBN VDD 0 cmfb

.control
op
let rsense_kohm = 1e-3*0.5*0.01/(-i(VP))
print rsense_kohm
.endc
.end
