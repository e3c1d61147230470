SUBIN esd_line capacitance at 1 GHz, line biased at 0.6 V

VDD VDD 0 {vdd}
VLINE LINE 0 dc 0.6 ac 1

XDUT LINE VDD 0 esd_line

.control
ac lin 1 1e9 1e9
let c_line_ff = 1e15*abs(imag(i(VLINE)))/(2*pi*1e9)
print c_line_ff
.endc
.end
