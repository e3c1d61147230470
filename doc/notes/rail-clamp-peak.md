# Rail peak on the TLP edge

The rail clamp is an RC trigger (RT, CT1 to CT4), a driver (MDP, MDN) and the clamp MC of 1000 sg13_hv_nmos fingers of 20 um. On the extracted core the VDD to VSS voltage peaked early in the 10 ns rising edge of the 1 A TLP, at 2.06 V (PS) and 2.07 V (ND) at ss_hot against 1.34 V late in the pulse, while the schematic's cells gave about 1.42 V. The peak comes about 1 ns into the edge, when only 55 to 60 mA flow. This note finds the cause and the change that holds the extracted peak under the clamp budget of 1.7 V.

## Bench

benches/clamp_edge.sp drives the clamp alone. A current source ramps from 0 to 1 A in 10 ns into the unpowered VDD and holds 1 A for 100 ns, and 1 pF stands for the stages' rail capacitance. The deck prints the largest VDD in the first 20 ns of the edge (edge_peak_v), the mean VDD from 80 to 100 ns of the pulse (plateau_v) and the time from the start of the edge to the first crossing of 1 V by the clamp gate (gate_1v_ns). For the comparison it ran on build/netlist/rail_clamp.spice (schematic) and on build/extracted/rail_clamp.spice (`signoff extract`, capacitance only), under the header of a `signoff sim signoff/subin.toml` run at the corner, which carries subin.toml's solver options.

The whole input and the bench show the same gap at commit 65aab9e:

| Run, ss_hot | Schematic | Extracted |
|---|---|---|
| `signoff sim signoff/subin.toml tlp`, PS / ND rail peak | 1.42 V (esd-protection.md) | 2.061 / 2.074 V |
| the same, rail late in the pulse | | 1.339 / 1.338 V |
| clamp_edge, edge_peak_v | 1.428 V | 2.297 V |
| clamp_edge at ss_cold | 1.516 V | 2.295 V |
| clamp_edge at tt | 1.366 V | 2.120 V |
| clamp_edge, plateau_v | 1.330 V | 1.330 V |

The bench's gap is larger than the whole input's, probably because the stages add rail capacitance that slows the first nanosecond of the edge.

## Experiments

Each row changes one thing in the netlist of commit 65aab9e and runs clamp_edge at ss_hot. The extracted gate net carries 0.71 pF of wiring to VDD, 1.64 pF to VSS and 20 fF to TRIG. TRIG carries 60 fF to VDD and 86 fF to VSS, and VDD carries 2.15 pF to VSS. "Gate at 1 V" is taken at the gate net, which for a one-instance MC lies outside the instance's own gate resistance.

| Experiment | Rail peak | Gate at 1 V | What it shows |
|---|---|---|---|
| schematic | 1.428 V | 2.06 ns | reference |
| extracted | 2.297 V | 2.75 ns | the gap is in the clamp alone |
| extracted, gate wiring capacitance removed | 2.285 V | 2.74 ns | the gate net's 2.3 pF is not the cause |
| extracted, only the gate's 1.64 pF to VSS removed | 2.199 V | 2.74 ns | worth 0.1 V |
| extracted, only the gate's 0.71 pF to VDD removed | 2.376 V | 2.75 ns | this part helps the gate up |
| extracted, TRIG's wiring capacitance removed | 2.283 V | 2.74 ns | TRIG's coupling to VDD is not the cause |
| extracted, VDD to VSS wiring removed | 2.304 V | 2.75 ns | no effect |
| extracted, all wiring capacitance removed | 2.280 V | 2.74 ns | wiring explains 0.02 V |
| extracted, the 50 MDP fingers replaced by the schematic's one device | 2.328 V | 2.76 ns | the driver's form is not the cause |
| extracted, MDN replaced by the schematic's device | 2.297 V | 2.75 ns | no effect |
| extracted, the 1000 MC fingers replaced by one device of ng = 1000 | 1.567 V | 2.04 ns | the gap follows MC's form |
| extracted, all three devices as in the schematic | 1.576 V | 2.05 ns | the rest, 0.15 V, is wiring together with the devices |
| schematic, MC as 1000 devices of one finger | 2.316 V | 2.75 ns | the same in reverse |
| extracted, MC as ten devices of ng = 100 | 1.983 V | 2.64 ns | between the two |
| extracted, 35 ohm in series with all MC gates | 2.528 V | 0.68 ns | a resistance between driver and gates only delays them |

The gap is the way the kit's model treats MC's fingers. A DC sweep at ss_hot (Vds = 1.5 V, Vgs 0 to 1.6 V) gives the same drain current within 0.01 % for one instance of ng = 1000 and for 1000 instances of one finger with the extracted areas, and the operating point gives the same gate, drain and junction capacitances. The gate resistance differs. ngspice's `show` gives 107 ohm for a one-finger instance, so 0.107 ohm for 1000 in parallel, 35.7 ohm for an instance of ng = 100 and 35.1 ohm for one instance of ng = 1000. With the gate ramped by an ideal source and a 1 ns drain edge to 2 V, the ng = 1000 instance carried 25 and 57 mA at gate voltages of 0.46 and 0.59 V, against 11 and 13 mA for the 1000 single fingers. This points to its own gate-drain capacitance lifting its internal gate behind the 35 ohm. An explicit 35 ohm in front of all gates does not reproduce it, probably because there the driver has to charge the whole gate through the resistor.

The drawn clamp has 1000 gates, each contacted at both ends and wired on metal, which the extracted netlist represents. The schematic's 1.43 V rests on a gate resistance that the layout does not have, and the extracted 2.3 V is the figure to design for. The gate net's wiring capacitance, recorded earlier as the likely cause, moves the peak by less than 0.1 V either way.

## Mend

The peak comes 0.7 to 0.8 ns into the edge at 70 to 80 mA, with the gate at 0.77 to 0.8 V. Until VDD exceeds TRIG by the threshold of the hv PMOS, MDP does not conduct and the rail charges on its own capacitance. The attempts, each added to the extracted netlist of commit 65aab9e:

| Attempt | Rail peak, ss_hot | Rail peak, ss_cold | What it shows |
|---|---|---|---|
| MDP twice as wide | 2.045 V | | MDP's gate capacitance lifts TRIG to 0.31 V at the peak |
| MDP three times as wide | 1.944 V | | |
| MDP four times as wide | 1.898 V | | TRIG at 0.46 V, little return |
| MDP three times as wide and CT doubled | 1.812 V | | holding TRIG helps, not enough |
| 10 pF from VDD to VSS | 2.257 V | | the peak only comes later |
| 20 pF from VDD to VSS | 2.225 V | | |
| 5 pF from VDD to the gate | 1.841 V | | the coupling turns MC on before MDP |
| 7 pF from VDD to the gate | 1.722 V | 1.753 V | |
| 7 pF from VDD to the gate and MDP twice as wide | 1.642 V | 1.683 V | too close to the limit |
| 8 pF from VDD to the gate | 1.671 V | 1.703 V | |
| 10 pF from VDD to the gate | 1.585 V | 1.620 V | |
| 14 pF from VDD to the gate | 1.457 V | 1.491 V | chosen |
| 20 pF from VDD to the gate | 1.372 V | | |

A capacitor from VDD to the clamp gate works best. It lifts the gate by the rail's edge before the driver conducts, and it needs no more from the trigger. The design now has CC, fourteen 26 um cap_cmim units from VDD (top plates) to GATE (bottom plates), in the schematic and the layout alike (layout-protection.md, Rail clamp). During the ramp bench's 10 us power-up the gate now follows VDD to 0.38 V at ss_hot (extracted), until MDN conducts at a VDD of about 0.7 V, and MC draws its peak of 22 uA there. Later CC feeds the gate about 1.5 uA, which MDN takes.

## Result

The drawn clamp with CC and the segmented MC at commit 7e6fb1d, in clamp_edge under the subin.toml header:

| Corner | Rail peak, schematic | Rail peak, extracted | Gate at 1 V, extracted | Plateau, extracted |
|---|---|---|---|---|
| tt | 1.283 V | 1.359 V | 4.15 ns | 1.213 V |
| ss_hot | 1.406 V | 1.419 V | 2.79 ns | 1.330 V |
| ss_cold | 1.347 V | 1.453 V | 2.66 ns | 1.279 V |

Before the change the extracted peaks were 2.120, 2.297 and 2.295 V. The plateau is unchanged to the millivolt, since MC is the same. The schematic peak at ss_hot and ss_cold now comes at the end of the edge, at full current.

signoff/rail_clamp.toml holds the peak in the row clamp_edge_peak (at most 1.7 V) at tt, ss_hot, ss_cold and ff_cold, and clamp_ramp stays met:

| Corner | clamp_edge_peak, extracted | clamp_edge_peak, schematic | clamp_ramp, extracted | clamp_ramp before |
|---|---|---|---|---|
| tt | 1.384 V | 1.283 V | 0.0150 mA | 0.0031 mA |
| ss_hot | 1.436 V | 1.406 V | 0.0221 mA | 0.0026 mA |
| ss_cold | 1.475 V | 1.347 V | 0.0182 mA | 0.0033 mA |
| ff_cold | 1.323 V | 1.173 V | 0.0154 mA | 0.0036 mA |

The extracted figures are from `signoff run signoff/rail_clamp.toml -j 2` at commit 7e6fb1d (SIGNOFF PASS), the schematic ones from `signoff sim signoff/rail_clamp.toml edge --schematic`. The row runs under rail_clamp.toml's own solver options, which read the extracted peak about 0.02 V higher than the subin.toml header of the table above. The ramp figures before are from `signoff sim signoff/subin.toml ramp` at commit 65aab9e (tt, ss_hot, ss_cold) and the sign-off table of layout-protection.md (ff_cold). The ramp current grows five to eight times, since CC lifts the gate with the ramp before MDN conducts, and stays 33 times under the 1 mA limit. `signoff sim signoff/subin.toml ramp` over all five corners gives 0.0150 (tt), 0.0182 (ss_cold), 0.0220 (ss_hot), 0.0155 (ff_cold) and 0.0302 mA (ff_hot).

In the whole input, with the clamp of commit 7e6fb1d placed in a scratch copy of the core's layout script (clamp_x moved to the centre less half the new width, the right stripe ends moved to the new width), `signoff sim signoff/subin.toml tlp --corner ss_hot` gave a rail peak of 1.387 V in PS and 1.380 V in ND, against 2.061 and 2.074 V, with the late rail unchanged (1.339 and 1.338 V). The ND stress fell from 2.054 to 2.039 V, and its worst moment moved from 6.0 ns, on the edge, to 15 ns. tlp_stress stays 2.067 V, set in PS by a gate-to-bulk stress late in the pulse, which the clamp does not touch. The same run at ss_cold gave a rail peak of 1.414 V in PS and 1.409 V in ND, against the 2.07 to 2.08 V of the design review (R2), a late rail of 1.287 and 1.286 V, and tlp_stress 2.113 V, again set in PS at 54 ns. That corner was not run at commit 65aab9e. This run used a layout script that the project does not hold, so it shows what the core will give once it places the wider clamp.
