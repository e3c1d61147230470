SUBIN termination leg resistance

* 10 mV differential at the 0.6 V common mode, centre tap left to the capacitor
VCM INN 0 {vdd/2}
VDIFF INP INN 10m

XDUT INP INN 0 termination

.control
op
let leg_ohm = 0.5*0.01/(-i(VDIFF))
print leg_ohm
.endc
.end
