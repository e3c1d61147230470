* Stand-in device subcircuits, ports only
.subckt sg13_lv_nmos d g s b
.param w=0.35u l=0.34u ng=1 m=1
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b
.ends sg13_lv_pmos
.subckt sg13_hv_nmos d g s b
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b
.ends sg13_hv_pmos
.subckt rppd 1 2 bn
.ends rppd
.subckt cap_cmim PLUS MINUS 
.ends cap_cmim
.subckt Rparasitic 1 2
.ends Rparasitic
