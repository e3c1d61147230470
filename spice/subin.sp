* SUBIN protected 100 ohm differential input

.include line_inductor.sp
.include bond_pad.sp
.include amplifier.sp

.subckt subin PADP PADN OUTP OUTN VOCM IBIAS VDD VSS

* pads and pad stages
XPADP PADP VSS bond_pad
XPADN PADN VSS bond_pad
XESDPP PADP VDD_E VSS esd_pad
XESDPN PADN VDD_E VSS esd_pad

* line
XLP PADP LINEP line_inductor
XLN PADN LINEN line_inductor
XESDLP LINEP VDD_E VSS esd_line
XESDLN LINEN VDD_E VSS esd_line
XTERM LINEP LINEN VSS_T termination

* amplifier
XAMP LINEP LINEN OUTP OUTN VOCM IBIAS VDD_A VSS_A amplifier

* rail clamp
XCLAMP VDD_K VSS_K rail_clamp

* Rail resistance between the blocks' supply pins. The TLP current runs from
* the stages' VDD through the clamp to VSS, and the amplifier taps the rails
* at the stages, so it sees the clamp voltage plus all four drops (0.12 V at
* 1 A).
XRVDDE VDD VDD_E Rparasitic r=0.01
XRVDDC VDD_E VDD_C Rparasitic r=0.04
XRVSSC VSS_C VSS Rparasitic r=0.04

* Buses inside the clamp's finger array carry the whole pulse too. A C-only
* extraction leaves them out, so they stay here as an estimate for wide
* straps over the array until the drawn metal gives their value.
XRVDDK VDD_C VDD_K Rparasitic r=0.02
XRVSSK VSS_K VSS_C Rparasitic r=0.02

* amplifier and termination feeds
XRVDDA VDD_E VDD_A Rparasitic r=0.2
XRVSSA VSS_A VSS Rparasitic r=0.2
XRVSST VSS_T VSS Rparasitic r=0.2

* wire loads, estimated until the blocks are drawn
XCWPP PADP VSS cparasitic c=40f
XCWPN PADN VSS cparasitic c=40f
XCWLP LINEP VSS cparasitic c=30f
XCWLN LINEN VSS cparasitic c=30f
.ends subin
