SUBIN esd_pad capacitance at 1 GHz, pad biased at 0.6 V

VDD VDD 0 {vdd}
VPAD PAD 0 dc 0.6 ac 1

XDUT PAD VDD 0 esd_pad

.control
ac lin 1 1e9 1e9
let c_pad_ff = 1e15*abs(imag(i(VPAD)))/(2*pi*1e9)
print c_pad_ff
.endc
.end
