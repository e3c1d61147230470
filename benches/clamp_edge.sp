SUBIN rail clamp alone on the rising edge of a 1 A TLP pulse

* 1 A into the unpowered rail, 10 ns rise from 5 ns, as the TLP bench's pulse
* reaches the clamp. CRAIL stands for the stages' rail capacitance.
IPULSE 0 VDD pwl(0 0 5n 0 15n 1 115n 1 125n 0)
CRAIL VDD 0 1p

XDUT VDD 0 rail_clamp

.save v(VDD) v(xdut.gate) v(xdut.trig)

.control
tran 20p 110n 0 0.2n
meas tran edge_peak_v max v(VDD) from=5n to=25n
meas tran gate_at when v(xdut.gate)=1 rise=1
meas tran plateau_v avg v(VDD) from=85n to=105n
let gate_1v_ns = 1e9*(gate_at - 5n)
print edge_peak_v
print plateau_v
print gate_1v_ns
.endc
.end
