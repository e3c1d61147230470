* SUBIN line inductor: lumped L with the series loss of Q = 10 at 1 GHz

.subckt line_inductor A B l=2.5n
L1 A MID {l}
R1 MID B {2*3.14159265*1e9*l/10}
.ends line_inductor
