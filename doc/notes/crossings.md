# Runs at the supply crossings

After the gate clamp was enlarged and the cmfb servo mended we ran the powered benches once outside
the five corners, with `signoff sim signoff/subin.toml s11 ac stability sine
ramp startup --corner C --at vdd=V` (schematic netlists):

| Figure | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|
| s11_max_db | -24.6 | -16.4 |
| bw_mhz | 388 | 377 |
| pm_dm_deg | 63.6 | 64.0 |
| pm_cm_deg | 99.6 | 98.3 |
| hd3_dbc | -53.1 | -72.9 |
| out_vppd | 0.629 | 0.718 |
| gain | 1.952 | 2.049 |
| clamp_peak_ma | 0.0024 | 0.0039 |
| ocm_error_mv | 2.8 | 1.5 |
| loop_gain_db | 21.9 | 26.6 |

Every specification row that applies at every corner held. The gain lies
outside the typical-corner window of 1.96 to 2.04 at both crossings, as
expected away from tt, and inside the 1.9 to 2.1 of the gain row. The loop
gain at ff_hot and 1.08 V (21.9 dB) is the lowest seen so far, under the
project's 26 dB row, which is open (amplifier-design.md).

The tlp and cdm benches run unpowered, so the supply crossings do not apply
to them. Crossings of the transistor corner against the other passive corner
were run by hand for the amplifier benches only, before the gate clamp change
(amplifier-design.md), and not for the protection benches.
