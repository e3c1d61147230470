SUBIN rail clamp current during a 10 us supply ramp

* 1 ohm supply, ramped from 0 to vdd and then held for 10 us
VSUP SUP 0 pwl(0 0 10u {vdd} 20u {vdd})
RSUP SUP VDD 1

XDUT VDD 0 rail_clamp

.save i(VSUP)

.control
tran 10n 20u 0 50n
let clamp_peak_ma = 1e3*vecmax(abs(i(VSUP)))
print clamp_peak_ma
.endc
.end
