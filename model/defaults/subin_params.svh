// Parameters of the model benches: none given, so model/subin.sv keeps its defaults (tt)
`define SUBIN_PARAMS
