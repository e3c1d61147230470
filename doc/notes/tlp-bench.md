# TLP bench

The tlp bench (benches/tlp.py) puts the whole input, unpowered, under a 1 A transmission-line pulse and reports the worst gate voltage of any sg13_lv device. It asks ngspice for its own expanded listing of the whole input (the header, $SIGNOFF_NETLIST and spice/subin.sp, with subin instantiated as XDUT) and takes every sg13_lv_nmos and sg13_lv_pmos from it, with its drain, gate, source and bulk nodes as ngspice names them (for example xdut.xamp.xota.fp, or outp for a net that reaches a port). Schematic cells and flat extracted cells come out of the same expansion, so the bench no longer reads the netlist itself. It stops with an error when ngspice reports an error or an unknown subcircuit, when the listing is cut short (no .end), or when it holds no sg13_lv device.

## Modes

Each mode is one transient of 140 ns with a largest internal step of 2 ns. The pulse source is an ideal pulse behind 50 ohm with 10 ns edges and a 100 ns plateau. Each output carries 0.5 pF to VSS. The core is not mirror-symmetric (the ports, the clamp's driver column and the amplifier's supply branch sit on the left), so every mode is run on PADP and on PADN, eight runs in all.

| Mode | Pulsed pad | Reference (ground) | Through 1 Gohm to ground |
|---|---|---|---|
| PS | PADP or PADN, positive | VSS | VDD, the other pad, VOCM, IBIAS |
| PD | PADP or PADN, positive | VDD | VSS, the other pad, VOCM, IBIAS |
| NS | PADP or PADN, negative | VSS | VDD, the other pad, VOCM, IBIAS |
| ND | PADP or PADN, negative | VDD | VSS, the other pad, VOCM, IBIAS |

The first run uses 50 ohm x 1.02 A plus the DUT voltage that the schematic settled on at tt (5.9 V in PS, 4.6 V in PD and ND, 3.3 V in NS). When the plateau current (the mean of |I| from 70 % to 90 % of the plateau) falls outside 1.00 to 1.06 A, the amplitude is set to 50 ohm x 1.02 A plus the measured DUT voltage and the mode is run again, three runs at most. Two runs go at once. With SIGNOFF_TLP_AMPS set (`--at tlp_amps=2`) the same sizing aims at that plateau instead, which `make tlp-2a` uses.

## Path resistance

Only capacitance is extracted, so inside the extracted core every block of the 1 A path would sit on the same ideal VDD and VSS. The bench therefore rewrites the core's subcircuit before it simulates it (tlp_core.spice in the run folder):

- Each element is put on the rails of its block: the pad stages (padp, padn), the line stages (linep, linen), the rail clamp and the amplifier. A stage's sg13_hv devices are those between its node and VDD or VSS, the clamp's are those on a net of the clamp (xclamp_gate, xclamp_trig), and everything else is the amplifier's. A wiring capacitor goes with the pad, line or clamp net it touches, and the capacitors between VDD and VSS alone stay on the ports.
- A stage's devices also leave its node: the port (the stage's TopMetal2 plate) reaches them through the stage's own node resistance.
- Lumped resistors join the block rails to the clamp's TopMetal2 stripes, which are the core's VDD and VSS ports, along the drawn path: each stage's node, VDD and VSS sides, the buses from each stage to the clamp, the clamp's straps and the amplifier's own supply branch. The values are in PATH in benches/tlp.py, at the kit's high-end sheet and cut resistances, and their calculation is in layout-protection.md (Path resistance).
- The bench stops with an error when the core has no element of one of the six blocks, when a block node has no path segment, when a path node reaches no port, or when a segment has no resistance.

A hierarchical core (the schematic netlists, `--schematic`) is rewritten the same way, instance by instance. The amplifier's rail in every figure is the rail at the amplifier's own supply branch, and the lv devices' gate voltages are read against the nodes they sit on, so the path's drops are in lv_stress_v itself. The single clamp-strap term R_k that the bench used to add to lv_stress_v in PS and ND is gone.

## Merged devices

Magic writes every finger as a device of its own, so the extracted core holds 2,260 sg13_hv devices, most of them equal fingers on the same nodes once the blocks have their own rails. The rewrite merges equal sg13_hv devices on the same nodes into one instance with m, which the kit's subcircuit passes to the PSP model as mult and which scales every current and charge. The sg13_lv devices stay as they are, since each is judged. The core then has 409 instances in place of 2,619. On the extracted core of the CI run of 29c61f7, with the path resistances set to a thousandth of their value so that the circuit is that of the earlier bench:

| Run | Separate devices | Merged |
|---|---|---|
| PS on PADP, tt: ngspice wall time | 22.6 s | 3.1 s |
| PS on PADP, tt: lv_stress_v | 1.8886 V | 1.8886 V |
| PS on PADP, tt: rail peak | 1.9244 V | 1.9260 V |
| ND on PADP, ss_cold: ngspice wall time | 19.0 s | 2.8 s |
| ND on PADP, ss_cold: lv_stress_v | 2.0054 V | 2.0131 V |
| ND on PADP, ss_cold: rail peak | 2.0824 V | 2.0899 V |

The plateau figures agree to the fourth decimal. The edge peaks move by up to 8 mV, which is the resolution of a peak on the 10 ns edge (see below), and in the cautious direction here.

## Figures

For each of the eight runs, PS, PD, NS and ND on PADP and then on PADN, the bench prints the following. KEY is the mode (ps) on PADP and the mode with the pad (ps_padn) on PADN.

| Figure | Meaning |
|---|---|
| lv_stress_v | peak over the run of \|Vg - Vs\|, \|Vg - Vd\| and \|Vg - Vb\|, worst over all sg13_lv devices |
| pulse_a | plateau current |
| rail_peak_v | the largest \|VDD - VSS\| at the amplifier's supply branch over the run, edges included |
| KEY_vpad_v | the pulsed pad against the reference rail, the value of largest magnitude with its sign |
| KEY_vpad_plateau_v | the same, averaged over the plateau window |
| KEY_vline_v | the pulsed side's line node against the reference rail, the value of largest magnitude |
| KEY_rail_v | VDD - VSS at the amplifier's supply branch, the value of largest magnitude with its sign |
| KEY_rail_late_v | the same 5 ns before the fall, which shows whether the clamp is still on |
| KEY_clamp_v | VDD - VSS at the clamp's fingers, the value of largest magnitude with its sign |

A comment line after each run names the worst device, its terminal pair and the time of the peak. The bench's decks, logs and ASCII raw files stay in the run folder as tlp_KEY_RUN.*, beside tlp_core.spice.

## Run length, step and solver

The run ends at 140 ns, 15 ns after the fall. In the 200 ns runs at all five corners every printed figure peaked by 128 ns (the PD rail last, at 126 to 128 ns), and the bench stops with an error when the worst gate voltage, the pad, the line node or the rail peaks in the last 10 ns of a run. ngspice's error control shortens the step on the edges, so the 2 ns limit acts only on the plateau and the tail. The decks take the KLU solver from the sign-off's header ([spice] options in signoff/subin.toml). The SPARSE solver, which ngspice uses here by default, spent about 12 s of each run reordering the core's matrix, and KLU takes the same steps to the same figures.

Each change was compared with the bench as it stood before (200 ns, 0.5 ns, SPARSE) on the same extracted netlists. The four modes of a corner ran one after another on one core, and the time is the ngspice CPU time (user and sys) of the four.

| Variant | ss_hot | ss_cold | Largest change of a printed figure |
|---|---|---|---|
| 200 ns, 0.5 ns, SPARSE (before) | 195 s | 189 s | |
| KLU | 125 s | 128 s | none in the fourth decimal |
| KLU, 140 ns | 108 s | 108 s | none in the fourth decimal |
| KLU, 140 ns, 2 ns (the bench) | 81 s | 82 s | +2.0 mV, ND rail at ss_cold |
| KLU, 140 ns, 5 ns | 94 s | 95 s | -4.1 mV, ND rail at ss_hot |

A 5 ns limit took longer than 2 ns, although it kept fewer time points. The worst lv_stress_v of each corner on the extracted core, after from `signoff sim signoff/subin.toml tlp` and before from the previous bench on the same netlists, is:

| Corner | Worst mode | Before | After | pulse_a, least mode |
|---|---|---|---|---|
| tt | ND | 2.0158 V | 2.0158 V | 1.0262 A, both |
| ss_cold | ND | 2.1251 V | 2.1265 V | 1.0245 A, both |
| ss_hot | ND | 2.1259 V | 2.1258 V | 1.0221 A, both |
| ff_cold | ND | 1.8659 V | 1.8688 V | 1.0294 A, both |
| ff_hot | ND | 1.9548 V | 1.9547 V | 1.0271 A, both |

No pulse_a moved in the fourth decimal, and every mode at every corner was sized in its first run. The peak on the edge moves by a few millivolts with the placement of the time points, which is the resolution of the ND figure in either bench.

## First results

These come from `signoff sim signoff/subin.toml tlp` at tt and ss_hot on the schematic netlists (first cuts of every cell, esd_pad at 100 x 2 fingers per device and the ota gate clamp at 0.3 um). No other corner was part of this check.

| Mode | Corner | lv_stress_v | pulse_a | vpad_v | vline_v | rail_v | Worst device |
|---|---|---|---|---|---|---|---|
| PS | tt | 1.971 | 1.018 | 5.025 | 4.441 | 1.408 | xota.xm1p, gate to bulk |
| PD | tt | 0.809 | 1.008 | 3.606 | 3.064 | 0.578 | xota.xm1p, gate to bulk |
| NS | tt | 1.380 | 1.030 | -2.524 | -1.961 | -0.128 | xota.xm1p, gate to bulk |
| ND | tt | 2.494 | 1.004 | -3.895 | -3.308 | 1.402 | xota.xmlp, gate to drain |
| PS | ss_hot | 2.133 | 1.017 | 5.402 | 4.807 | 1.556 | xota.xm1p, gate to bulk |
| PD | ss_hot | 0.891 | 1.004 | 3.824 | 3.273 | 0.673 | xota.xm1p, gate to bulk |
| NS | ss_hot | 1.455 | 1.027 | -2.685 | -2.111 | -0.133 | xota.xm1p, gate to bulk |
| ND | ss_hot | 2.716 | 1.019 | -4.240 | -3.631 | 1.558 | xota.xmlp, gate to drain |

ND misses the 2.5 V limit at ss_hot. At the end of the rise (15 ns), VSS_A stands 1.57 V below VDD, the line node is 2.06 V below VSS_A, and the summing node SUMP is 1.31 V below VSS_A, well past the 0.55 V that the gate clamp is budgeted for. The lift source xmlp then has its gate (VBP, 0.16 V below VDD) 2.72 V above its drain (SUMP). The rail itself is within its 1.7 V budget, so the gate clamp at the ota inputs is the first place to look. At 1 A PADP stands 2.67 V below VSS_A in ND and 3.85 V above VDD_A in PS, far more than the 1.06 V stage drop of the ESD budget.
