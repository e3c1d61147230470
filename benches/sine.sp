SUBIN 20 MHz distortion and signed gain from the pads

.include ../spice/subin.sp

* supply, bias and reference
VDD VDD 0 {vdd}
.param ibias=50u
IB 0 IBIAS {ibias}
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode, 0.165 V peak per side
* gives about 0.33 Vppd at the pads and 0.61 Vppd or more at the outputs
VSP SP 0 dc 0.6 sin(0.6 0.165 20meg 0 0 0)
VSN SN 0 dc 0.6 sin(0.6 0.165 20meg 0 0 180)
RSP SP PADP 50
RSN SN PADN 50

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

XDUT PADP PADN OUTP OUTN VOCM IBIAS VDD 0 subin

.save v(PADP) v(PADN) v(OUTP) v(OUTN) v(xdut.xcore.fn) v(xdut.xcore.fp)

* Two periods to settle, then two periods on a uniform grid of 128 points,
* so the record holds the tones on exact bins. At ss_hot the servo still
* settles by about 0.1 mV over the record. The 0.78 ns step reads the swing
* about 0.1 % low and HD3 within 0.06 dB of a 0.39 ns step.
.control
tran 0.78125n 200n 100n 0.78125n
linearize v(PADP) v(PADN) v(OUTP) v(OUTN) v(xdut.xcore.fn) v(xdut.xcore.fp)
let pad = v(PADP) - v(PADN)
let out = v(OUTP) - v(OUTN)

* output common mode and the PMOS cascodes, source to drain
let ocm = (v(OUTP) + v(OUTN))/2
let fn_outp = v(xdut.xcore.fn) - v(OUTP)
let fp_outn = v(xdut.xcore.fp) - v(OUTN)
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata sine.txt pad out ocm fn_outp fp_outn
.endc
.end
