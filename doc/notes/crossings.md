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

## Protection benches at the passive crossings

`signoff sim benches/crossings.toml s11 ramp tlp cdm` ran the protection
benches at the transistor corners crossed against the other passive corner,
and at the two supply crossings. It ran on the schematic netlists before the
cells were drawn (first-cut amplifier sizes), so it is a check of the
protection circuit and not of the drawn one. tlp_stress is the worst of the
four modes, without the clamp's strap drop that the bench now adds.

| Corner | s11_max_db | clamp_peak_ma | lv_stress_v | pulse_a, least | gate_peak_v (cdm) |
|---|---|---|---|---|---|
| ss, bcs passives, -20 C, 1.08 V | -24.8 | 0.0030 | 2.155 | 1.002 | 2.75 |
| ss, bcs passives, 85 C, 1.08 V | -23.7 | 0.0023 | 2.252 | 1.004 | 3.00 |
| ff, wcs passives, -20 C, 1.32 V | -16.7 | 0.0038 | 1.828 | 1.009 | 2.23 |
| ff, wcs passives, 85 C, 1.32 V | -16.3 | 0.0036 | 1.987 | 1.005 | 2.42 |
| ss, wcs, -20 C, 1.32 V | -16.4 | 0.0039 | 2.125 | 1.002 | 2.61 |
| ff, bcs, 85 C, 1.08 V | -24.6 | 0.0024 | 2.015 | 1.005 | 2.58 |

Every row that applies at every corner held. The cdm gate peak reached
3.004 V at ss devices with bcs passives and 85 C, just over the 3 V of the
stretch row, which the specification sets at tt only. The amplifier benches
and the drawn cells have not been run at these crossings since the layout
was drawn; `make crossings` does that and stands open in signoff/pending.
