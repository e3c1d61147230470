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

`signoff sim benches/crossings.toml s11 ramp tlp cdm -j 5` ran the protection benches once more on the extracted core at commit e2ae93e, after the path resistance, the clamp's coupling capacitor and tap columns, and the pad stages beside the clamp. It took 4 min 0 s and 18 CPU minutes. The tlp bench ran eight pulses per crossing, PS, PD, NS and ND on each pad, with the drawn path's resistance (its line-stage strips at their first values, 74 and 13 mohm, 12 mohm and 1.4 mohm above the present ones).

| Corner | s11_max_db (-12) | clamp_peak_ma (1.0) | lv_stress_v (2.5), pulse | pulse_a, least (1.0) | rail_peak_v (1.8) | PS pad, plateau (V) | gate_peak_v, cdm (3.0 at tt) |
|---|---|---|---|---|---|---|---|
| ss, bcs passives, -20 C, 1.08 V | -24.7 | 0.0144 | 2.164, PS on PADN | 1.014 | 1.486 | 6.20 | 2.71 |
| ss, bcs passives, 85 C, 1.08 V | -24.4 | 0.0108 | 2.129, PS on PADN | 1.012 | 1.448 | 6.28 | 2.81 |
| ff, wcs passives, -20 C, 1.32 V | -18.0 | 0.0297 | 1.802, PS on PADN | 1.020 | 1.205 | 5.69 | 2.19 |
| ff, wcs passives, 85 C, 1.32 V | -17.7 | 0.1189 | 1.925, ND on PADN | 1.017 | 1.261 | 5.83 | 2.28 |
| ss, wcs, -20 C, 1.32 V | -17.8 | 0.0220 | 2.127, PS on PADN | 1.014 | 1.417 | 6.21 | 2.59 |
| ff, bcs, 85 C, 1.08 V | -24.3 | 0.0233 | 1.954, ND on PADN | 1.018 | 1.262 | 5.81 | 2.41 |

Every row held at every crossing. The worst lv stress, 2.164 V, is PS late in the pulse at ss devices with bcs passives and -20 C, a gate-to-bulk stress of the rail plus the gate clamp's drop; PADN reads within 1 mV of PADP. The rail's peak on the edge no longer sets the stress. The clamp's ramp current is highest at ff devices with wcs passives and 85 C (0.119 mA), four times that of ff_hot, since the coupling capacitor lifts the clamp gate during the ramp until the driver's NMOS conducts, and the wcs capacitor and the hot, fast clamp device add to it. It stays eight times under the 1 mA limit.

The first run of these benches, on the schematic netlists before the cells were drawn, gave lv_stress_v of 1.83 to 2.25 V and s11 of -16.3 to -24.8 dB at the same crossings. It is replaced by the table above.

## All benches on the extracted core

This run predates the boosters and the protection work of the path resistance and the clamp's coupling capacitor. The protection benches' rerun is in the section above.

`make crossings` (`signoff sim benches/crossings.toml s11 ramp tlp cdm ac
stability sine startup -j 5`, 21 minutes) ran every powered and unpowered
bench at the six crossings on the extracted subin_core, with the final
sizes: the stages narrowed to their capacitance shares (esd-protection.md),
folding sources of 330 um, IBIAS 50 uA. The stability bench runs on the
extracted leaves with the core's wiring as lumped loads, as in
signoff/subin.toml.

| Figure (limit) | ss, bcs, -20 C, 1.08 V | ss, bcs, 85 C, 1.08 V | ff, wcs, -20 C, 1.32 V | ff, wcs, 85 C, 1.32 V | ss, wcs, -20 C, 1.32 V | ff, bcs, 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| s11_max_db (-12) | -24.4 | -24.3 | -18.2 | -17.8 | -18.0 | -24.0 |
| bw_mhz (300) | 417 | 356 | 378 | 328 | 374 | 366 |
| pm_dm_deg (55) | 57.8 | 62.6 | 60.2 | 63.1 | 60.4 | 61.6 |
| pm_cm_deg (55) | 100.1 | 100.5 | 99.7 | 101.7 | 100.2 | 100.2 |
| hd3_dbc (-50) | -62.7 | -54.4 | -59.5 | -55.3 | -72.1 | -54.5 |
| out_vppd (0.6) | 0.636 | 0.620 | 0.716 | 0.703 | 0.717 | 0.625 |
| gain, sine (1.9 to 2.1) | 1.989 | 1.928 | 2.046 | 1.998 | 2.048 | 1.943 |
| lv_stress_v (2.5) | 2.227 | 2.212 | 1.821 | 1.927 | 2.124 | 1.955 |
| pulse_a, least (1.0) | 1.025 | 1.022 | 1.029 | 1.027 | 1.025 | 1.027 |
| clamp_peak_ma (1.0) | 0.0031 | 0.0025 | 0.0039 | 0.0037 | 0.0041 | 0.0026 |
| ocm_error_mv (20) | 2.5 | 7.4 | 0.5 | 1.4 | 2.9 | 0.6 |
| gate_peak_v, cdm (3.0 at tt) | 2.62 | 2.78 | 2.35 | 2.53 | 2.71 | 2.46 |
| loop_gain_db (project, 26) | 23.4 | 20.8 | 26.4 | 23.8 | 26.3 | 21.4 |

Every specification row held at every crossing. The worst lv stress, 2.23 V
at ss devices with bcs passives and -20 C, is ND during the pulse's edge
(6.1 ns, before the clamp is fully on), 0.1 V above the five corners' worst;
the worst bandwidth, 328 MHz, and s11, -17.8 dB, are at ff devices with wcs
passives and 85 C. The cdm gate peak now stays under 3 V at every crossing
(2.78 V worst), since the narrower stages put less charge on the line node.
The project's loop_gain row misses at four of the six crossings, as it does
at the five corners (signoff/pending); the lowest is 20.8 dB at ss devices,
bcs passives and 85 C, where the gain still reads 1.928 against 1.9.
