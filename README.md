# SUBIN

SUBIN is the protected 100 ohm differential input of an imaging readout chip
in IHP SG13G2. Two bond pads take the sensor signal from a 100 ohm cable. Each
pad feeds a two-stage distributed ESD network, in which a series inductor
turns the capacitance of the two junction stages into a short matched line.
The line ends in a 100 ohm termination and a gain-of-two fully differential
folded-cascode amplifier, which drives the ADC's 0.5 pF sampling capacitor on
each side with 300 MHz or more of closed-loop bandwidth. An RC-triggered rail
clamp closes the discharge path between VDD and VSS. The supply is 1.2 V
(1.08 to 1.32 V) and the range -20 to 85 C.

```
          bond_pad      line_inductor 2.5 nH                       feedback
 PADP ──o────┬──────────────mmmm──────────┬──────────┬──── Rin ──┬── Rf || Cf ──┐
             │                            │          │           │              │
         [esd_pad]                   [esd_line] [termination] ┌──┴───┐          │
          large stage                small stage  2 x 50 ohm  │ ota  ├── OUTN ──┘── 0.5 pF
             │                            │       centre tap  │      ├── OUTP ───── 0.5 pF
 PADN ──o────┴───────── mirror image ─────┴──── to VSS by C ──┤ gate │
                                                              │ clamp│ ← cmfb ← VOCM
                                                              └──────┘ ← IBIAS
 VDD ──[rail_clamp: RC trigger, sg13_hv driver, sg13_hv_nmos]── VSS
```

OUTP is the output that moves with PADP. The protection stages are
sg13_hv_nmos and sg13_hv_pmos devices used as junction diodes, with the larger
stage at the pad, following the distributed protection of "On-Chip HBM and HMM
ESD Protection Design for RF Applications in 40-nm CMOS Process" (Section II).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| PADP, PADN | in | 0.6 V common mode, up to 0.3 Vppd | bond pads, 100 ohm differential source |
| OUTP, OUTN | out | 0.6 V common mode, 0.6 Vppd differential | 0.5 pF each |
| VOCM | in | 0.6 V | output common-mode reference, draws no DC current |
| IBIAS | in | 50 uA into the pin | amplifier bias |
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |

## Results

Figures from `signoff run signoff/subin.toml` (the run in `.ci/run`), all on
the schematic netlists with estimated wire loads: no cell is drawn yet. Each
row was run at tt, ss_cold, ss_hot, ff_cold and ff_hot unless the
specification sets it at tt alone. The last five rows are the
project's own.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| s11 | ≤ -12 dB | -19.4 | -15.8, ss_hot | met |
| bandwidth | ≥ 300 MHz | 388 | 316, ss_hot | met |
| pm_dm | ≥ 55 deg | 63.0 | 60.1, ff_cold | met |
| pm_cm | ≥ 55 deg | 99.2 | 98.4, ff_cold | met |
| hd3 | ≤ -50 dBc | -67.8 | -50.9, ss_hot | met |
| hd3_swing | ≥ 0.6 Vppd | 0.678 | 0.635, ff_hot | met |
| gain_typ | 1.96 to 2.04 | 2.014 | tt only | met |
| gain | 1.9 to 2.1 | 2.014 | 1.973, ff_hot | met |
| power | ≤ 7 mW | 2.80 | tt only | met |
| tlp_stress | ≤ 2.5 V | 2.05 (ND) | 2.23, ss_hot | met |
| tlp_current | ≥ 1.0 A | 1.004 (least mode) | 1.002, ss_cold | met |
| ramp_current | ≤ 1.0 mA | 0.0030 | 0.0035, ff_cold | met |
| startup | ≤ 20 mV | 0.11 | 0.64, ff_hot | met |
| model_bandwidth | ≤ 10 % | not built | | pending |
| cdm_gate (stretch) | ≤ 3.0 V | 2.55 | tt only | met |
| cdm_current (stretch) | ≥ 1.4 A | 1.43 | tt only | met |
| offset (reported) | none | 31.0 mV, 3 sigma of 30 samples | tt only | reported |
| loop_gain | ≥ 26 dB | 24.6 | 22.7, ss_hot | missed, pending |
| offset_ocm | 0.58 to 0.62 V | 0.611, worst of 30 samples | tt only | met |
| s11_ocm, ac_ocm, stability_ocm | 0.57 to 0.62 V | 0.600 | 0.5995, ss_cold | met |
| s11_pair, ac_pair, stability_pair | 550 to 900 uA | 713 | 655, ss_cold | met |
| s11_branch, ac_branch, stability_branch | 120 to 400 uA | 229 | 179, ss_cold | met |

The sign-off ends SIGNOFF OPEN: every miss and every part not built yet
stands in `signoff/pending`. The loop gain stays under the project's 26 dB
row after four recorded attempts (doc/notes/amplifier-design.md). The gain
rows still hold, because the feedback ratio is centred for the loop gain
that the folded cascode reaches. The thinnest margins are HD3 at ss_hot
(0.9 dB, set by the PMOS cascodes' room at the positive output peak) and the
bandwidth at ss_hot (16 MHz). The drawn layout will take some of both.

## Sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: esd_pad, esd_line, termination, ota, cmfb, feedback, rail_clamp |
| spice/ | amplifier, subin, line_inductor and bond_pad models |
| benches/ | ngspice testbenches and their post-processing |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| tests/ | tests of the project's own measurement code, and the planted faults |
| doc/ | design review and design notes |

## Tools

The project needs the chip machine's EDA set: xschem, ngspice, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off
command. `signoff run signoff/subin.toml` runs every bench at the five corners
and compares each figure with the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in
`signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make typical   # netlists, then the whole input at tt: prints gain and hd3_dbc
make test      # installs pytest if needed, then runs the project's own tests
```

`.ci/run` builds everything from source, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and runs `make test`.
