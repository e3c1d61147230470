SUBIN feedback ratio Rf/Rin of each side

* summing nodes held at the common mode, 100 mV across Rin and across Rf
VCM SUMP 0 {vdd/2}
VSUM SUMN SUMP 0
VLP LINEP SUMP 0.1
VLN LINEN SUMN 0.1
VON OUTN SUMP -0.1
VOP OUTP SUMN -0.1

XDUT LINEP LINEN SUMP SUMN OUTP OUTN 0 feedback

.control
op
let ratio = -i(VLP)/i(VON)
print ratio
let ratio = -i(VLN)/i(VOP)
print ratio
.endc
.end
