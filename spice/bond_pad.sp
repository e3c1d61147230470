* SUBIN bond pad: the kit's bondpad with an estimated capacitance

* The kit's bondpad subcircuit is an empty placeholder. 80 fF is our estimate
* for an 80 um top-metal pad over the substrate.
.subckt bond_pad PAD VSS
X1 PAD bondpad size=80u shape=0 padtype=0
XC1 PAD VSS cparasitic c=80f
.ends bond_pad
