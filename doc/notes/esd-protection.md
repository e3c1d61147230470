# Protection of the SUBIN input

Each pad has two protection stages in the distributed arrangement of "On-Chip HBM and HMM ESD Protection Design for RF Applications in 40-nm CMOS Process" (Section II): a larger stage at the pad, the 2.5 nH line inductor, and a smaller stage at the line node, where the 100 ohm termination and the amplifier sit. Both stages are a gate-to-VDD sg13_hv_pmos and a gate-grounded sg13_hv_nmos used as diodes. An RC-triggered sg13_hv_nmos clamp closes the path between the rails.

## Cells

| Cell | Device | Size | Capacitance at 0.6 V, tt, schematic devices |
|---|---|---|---|
| esd_pad | MP, pad to VDD | 100 units of w = 5 um, ng = 2, l = 0.4 um (500 um, 200 fingers of 2.5 um) | 0.17 pF |
| esd_pad | MN, pad to VSS | 100 units of w = 7.6 um, ng = 2, l = 0.45 um (760 um, 200 fingers of 3.8 um) | 0.36 pF |
| esd_line | MP, line to VDD | 50 units of w = 5 um, ng = 2 (250 um, 100 fingers of 2.5 um) | 0.08 pF |
| esd_line | MN, line to VSS | 50 units of w = 7 um, ng = 2 (350 um, 100 fingers of 3.5 um) | 0.16 pF |
| termination | RP, RN | rppd, w = 20 um, l = 3.63 um, 50.6 ohm each at tt | 4 fF |
| termination | CT | cap_cmim 58 um x 58 um, about 5 pF | |
| rail_clamp | RT | rhigh, w = 0.5 um, l = 62 um, about 200 kohm | |
| rail_clamp | CT | cap_cmim 52 um x 52 um, 4.1 pF | |
| rail_clamp | MDP, MDN | driver, 500 um PMOS and 20 um NMOS | |
| rail_clamp | MC | 20,000 um, l = 0.45 um, 1000 fingers of 20 um, drawn in 50 segments of 20 fingers for LU.b | gate 37 pF when on |
| rail_clamp | CC | fourteen cap_cmim units of 26 um, about 14 pF from VDD to the clamp gate | |

The drawn stages, with their wiring, read 657 fF (esd_pad) and 327 fF (esd_line) at tt as extracted cells, 674 and 335 fF at ss_hot (CI run of a19f89c), against shares of 680 and 350 fF. The stage devices are repeated two-finger units (kit device m = 100 or 50) and not one device with many fingers. The reason is in the next section. The sizes are those of the drawn stages (section "Stage capacitance against its share" below); the first cut's stages were 1800 um (esd_pad) and 1200 um (esd_line), and the TLP table and the match paragraph below were run with those.

## Stage devices in the kit's model

The kit gives each MOS instance a junction series resistance of rjundo = 5000 l/w ohm, and the PSP model applies it to the whole instance, with a further penalty for many fingers on one instance. A single 200 um device with ng = 200 therefore conducts far less than the same width as many small instances. At 2 V forward bias, ss, -20 C:

| 200 um of sg13_hv_pmos | Junction alone | Junction and channel (gate at VDD) |
|---|---|---|
| one device, ng = 200 | 1.1 mA | 25 mA |
| one device, ng = 2 | 44 mA | 66 mA |
| 100 units of w = 2 um, ng = 2 | 50 mA | 75 mA |

So the drop at 1 A falls with the number of instances (m or repeated lines), not with ng, and we use two-finger units with a shared drain. With 100 units per pad device, each finger carries 5 mA or less at 1 A. The kit computes the unit's drain area as w z2/2 (1.3 um2 for MP and 2.1 um2 for MN of esd_pad) from ng = 2. The layout and its extraction must keep the units as separate devices with ng = 2. A merged device with ng = 200 would raise the drop by several volts.

Even so, the drop at 1 A is far above the 1 V that a junction diode would give, because the stages are limited by their capacitance budget. With the first cut's stages, our own TLP decks (the whole input, 50 ohm pulse of 55 V with 10 ns rise, 100 ns flat, averaged from 80 to 105 ns) gave:

| Mode, corner | Pulse current | Pad | Line | VDD_A - VSS_A |
|---|---|---|---|---|
| PS, tt | 1.00 A | 3.56 V above VDD | 3.04 V above VDD | 1.33 V |
| PS, ss_hot | 1.00 A | 3.76 V above VDD | 3.24 V above VDD | 1.47 V |
| PD, ss_hot | 1.02 A | 3.85 V | 3.32 V | |
| NS, ss_hot | 1.05 A | -2.69 V | -2.13 V | |
| ND, ss_hot | 1.02 A | 2.64 V below VSS | 2.10 V below VSS | 1.48 V |

These decks are for sizing only. The tlp bench is the one that judges the lv devices.

## Match

With L = 2.5 nH at Q = 10 and 50 ohm per side, an ideal C1 - L - C2 section stays near its best S11 for C2 from 0.4 to 0.65 pF at C1 = 0.87 pF. We spent that room on the stages, so C1 is 0.87 pF (bond pad 80 fF, wiring 40 fF, esd_pad 0.75 pF) and C2 is about 0.55 pF (esd_line 0.51 pF, wiring 30 fF, termination and the amplifier input). The legs are 50.6 ohm, so that each one in parallel with Rin gives 50 ohm.

| Corner | s11_max_db | ocm_v | i_pair_ua | i_out_ua |
|---|---|---|---|---|
| tt | -19.4 | 0.596 | 705 | 275 |
| ss_cold | -16.3 | 0.596 | 647 | 214 |
| ss_hot | -15.8 | 0.595 | 682 | 231 |
| ff_cold | -25.8 | 0.597 | 732 | 319 |
| ff_hot | -24.9 | 0.596 | 764 | 333 |

The slow corners are worst because the wcs capacitors are 10 % high and the rppd legs 10 % high.

## Stage capacitance against its share

The plan's match puts C1 = 0.8 pF at the pad (80 fF bond pad, 40 fF wiring, so 680 fF for esd_pad) and C2 = 0.4 pF at the line node (350 fF for esd_line). The first cut's stages read 745 fF and 506 fF on the schematic, and once drawn 885 fF and 585 fF at tt (909 fF and 600 fF at ss_hot). The extraction splits the cell's capacitance into the devices (552 fF in esd_pad) and the wiring between the node and the rails (333 fF: the drain and source strips, their Metal2 and Metal3 bands and the via stacks, about 0.19 fF per um of finger width). The wiring is set by the finger pitch and the strips that the kit's generator draws, so we cut the device width instead.

Fix: finger widths 2.5 um (MP) and 3.8 um (MN) in esd_pad, 2.5 um and 3.5 um in esd_line, with the same unit counts, so esd_pad keeps 200 fingers per device and 5 mA a finger at 1 A. The widths come from extractions of layout/lib/esd_stage.tcl at trial sizes (tt, extracted cell alone):

| esd_pad MP, MN finger (um) | C at tt (fF) | esd_line MP, MN finger (um) | C at tt (fF) |
|---|---|---|---|
| 3.5, 5.5 (first cut) | 885 | 4, 8 (first cut) | 585 |
| 2.5, 4.0 | 670 | 3, 6 | 453 |
| 2.5, 3.8 (kept) | 650 | 2.5, 4.0 | 337 |
| 2.5, 3.6 | 630 | 2.5, 3.5 (kept) | 313 |

Narrower PMOS fingers than 2.5 um leave the node's via stacks too short for a TopVia1 cut, and the extraction then loses the PMOS drains, so 2.5 um is the floor of this layout.

`signoff run signoff/esd_pad.toml` and `signoff/esd_line.toml` then read 636 to 666 fF (ss_hot worst) and 306 to 321 fF, both rows met. On the extracted core (`signoff sim signoff/subin.toml BENCH --corner C`), s11 at ss_hot went from -14.3 dB to -17.5 dB, tlp_stress at ss_cold from 2.08 V to 2.12 V and at ss_hot from 2.07 V to 2.13 V, the cdm gate peak at tt from 2.65 V to 2.55 V, and the bandwidth at ss_hot with 45 uA from 297.8 MHz to 297.3 MHz. The pad then stood 5.5 V above VSS in PS at 1 A and ss_cold (extracted; 6.3 V on the schematic), against 5.1 V before. With the drawn path's resistance in the bench it stands 6.22 V above VSS on the plateau at ss_cold and 6.30 V at ss_hot (Open items, below; CI run of fcd69ce). The later wider straps, rail sheets and Via2 cover of the path resistance work (layout-protection.md, Path resistance) moved the stages to 674 and 335 fF at ss_hot.

## Rail clamp

At 1 A the amplifier's rail stands 1.39 V above VSS late in the pulse in PS at ss_hot and 1.34 V at ss_cold, with the drawn path's resistance included (the tlp bench's ps_rail_late_v). We made the clamp 20,000 um rather than 10,000 um because the large stage drops push the ota's gate clamp hard, and every 0.1 V of rail voltage shows up in the PS and ND stress.

The clamp turns on with the edge of the pulse. With the schematic's one clamp device of ng = 1000 the rail peaked at 1.42 V on the 10 ns edge at ss_hot, but the drawn clamp's 1000 separate fingers peaked at 2.07 V, since the kit's model gives the single device a gate resistance that lets its gate-drain capacitance turn it on early, which the drawn fingers do not have. The driver cannot help there: MDP conducts only once VDD exceeds TRIG by a threshold. A capacitor CC of about 14 pF from VDD to the clamp gate lifts the gate with the rail's edge before the driver conducts. The comparison and the attempts are in rail-clamp-peak.md. In the whole input the rail now peaks at 1.44 V at worst (ND at ss_hot, CI run of fcd69ce) against the row tlp_rail_peak's 1.8 V, and the clamp alone at 1.48 V at ss_cold against its own row's 1.7 V.

The trigger time constant is about 0.84 us at tt. Over the corners it runs from 0.5 us (ff_hot) to 1.29 us (ss_cold), which we read from the trigger's lag at the end of the 10 us ramp (66 mV at ff_hot, 139 mV at ss_cold). At ff_hot the trigger node is only at 0.41 V after 105 ns of TLP, so the clamp stays fully on.

| Corner | clamp_peak_ma |
|---|---|
| tt | 0.0150 |
| ss_cold | 0.0182 |
| ss_hot | 0.0220 |
| ff_cold | 0.0155 |
| ff_hot | 0.0302 |

The ramp current is the charging current of the trigger capacitor, of the gate and of CC, which lifts the gate during the ramp until the driver's NMOS conducts. Before CC it was about 3 uA. With RT and CT exchanged, the clamp sits on after the ramp and draws 148 to 402 mA.

## CDM-like pulse

The cdm bench drives PADP with 78 V behind 50 ohm (200 ps edges, 1 ns flat top), with VSS the reference, every other pin on 1 Gohm and 0.5 pF on each output. The rail clamp is too slow for this edge, so VDD_A rises to about 3.8 V in the first 0.3 ns and then settles near 1.7 V. The line inductor holds the line node back, so the worst gate voltage comes after the edge.

| Corner | gate_peak_v | pulse_a |
|---|---|---|
| tt | 2.61 | 1.43 |
| ss_cold | 2.67 | 1.43 |
| ss_hot | 2.87 | 1.42 |
| ff_cold | 2.39 | 1.44 |
| ff_hot | 2.63 | 1.44 |

This table was run with the first gate clamp and without loads on the
outputs. With the 10 um gate clamp (gate-clamp.md), 0.5 pF on each output,
the drawn core and the clamp's coupling capacitor, the cdm bench reads
2.46 V and 1.43 A at tt (CI run of a19f89c).

## Open items

- The kit's sg13_hv_nmos model has no drain breakdown, and the stage NMOS is drawn fully silicided, with no ballast and no salicide block. In PS at 1 A the pad stands about 6.2 V above VSS on its plateau with the path resistance included (the tlp bench's ps_vpad_plateau_v, figures in the datasheet), and 10.6 V at 2 A at ss_hot (tlp-2a.md). Whether a finger snaps back there, and takes the whole current, needs the process's ESD data. No bench here can judge it.
