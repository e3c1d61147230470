* no rail_clamp here
.subckt other_cell A B
R1 A B 1
.ends other_cell
