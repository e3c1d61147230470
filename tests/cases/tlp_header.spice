* tt
.lib tlp_kit.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
