// Test input: a parameter macro cut off in its first value
`define SUBIN_PARAMS .gm(8.63e-3
