* stand-in clamp: 1.3 ohm behind 5 nH, which drops 0.5 V on the edge; the
* 10 ohm across the inductor damps the ringing with the rail capacitance
.subckt rail_clamp VDD VSS
LS VDD MID 5n
RS VDD MID 10
RC MID VSS 1.3
EG GATE VSS VDD VSS 0.9615384615
RT TRIG VSS 1k
.ends rail_clamp
