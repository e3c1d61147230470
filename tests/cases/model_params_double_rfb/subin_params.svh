// Test input: the model's defaults with twice the feedback resistor, for a gain near 4
`define SUBIN_PARAMS .r_fb(17.26e3)
