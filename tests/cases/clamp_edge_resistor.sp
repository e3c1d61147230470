* stand-in clamp: 1.3 ohm, gate at VDD / 1.04
.subckt rail_clamp VDD VSS
RC VDD VSS 1.3
EG GATE VSS VDD VSS 0.9615384615
RT TRIG VSS 1k
.ends rail_clamp
