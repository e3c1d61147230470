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

OUTP is the output that moves with PADP. The datasheet, with every figure,
the protection, the model and the integration notes, is
[doc/datasheet.md](doc/datasheet.md). The protection stages are
sg13_hv_nmos and sg13_hv_pmos devices used as junction diodes, with the larger
stage at the pad, following the distributed protection of "On-Chip HBM and HMM
ESD Protection Design for RF Applications in 40-nm CMOS Process" (Section II).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| PADP, PADN | in | 0.6 V common mode, up to 0.3 Vppd | bond pads, 100 ohm differential source |
| OUTP, OUTN | out | 0.6 V common mode, 0.6 Vppd differential | 0.5 pF each |
| VOCM | in | 0.6 V | output common-mode reference, draws no DC current |
| IBIAS | in | 50 uA into the pin, 45 to 55 uA | amplifier bias; every row is also run at 45 and 55 uA, and only the bandwidth at ss_hot with 45 uA misses (297 MHz, pending) |
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |

## Results

Figures from `signoff run signoff/subin.toml` in `.ci/run` on a clean clone
(the run of commit 8d037da, which added the model; the runs of 7efbd5a and
150575f gave the same transistor figures, and the run of c81f3d6 the same
values to the last digit). Every cell is drawn, so every
whole-input bench simulates the extracted subin_core (Magic, capacitance
only), and the stability bench the extracted leaves with the core's wiring
between them as lumped loads. Each row was run at tt, ss_cold, ss_hot,
ff_cold and ff_hot unless the specification sets it at tt alone. The rows
after cdm_current are the project's own.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| s11 | ≤ -12 dB | -21.0 | -17.5, ss_hot | extracted | met |
| bandwidth | ≥ 300 MHz | 375 | 306, ss_hot | extracted | met |
| pm_dm | ≥ 55 deg | 60.0 | 56.9, ff_cold | extracted leaves | met |
| pm_cm | ≥ 55 deg | 100.9 | 100.4, ff_cold | extracted leaves | met |
| hd3 | ≤ -50 dBc | -67.3 | -51.9, ss_hot | extracted | met |
| hd3_swing | ≥ 0.6 Vppd | 0.675 | 0.631, ff_hot | extracted | met |
| gain_typ | 1.96 to 2.04 | 2.008 | tt only | extracted | met |
| gain | 1.9 to 2.1 | 2.008 | 1.963, ff_hot | extracted | met |
| power | ≤ 7 mW | 2.97 | tt only | extracted | met |
| tlp_stress | ≤ 2.5 V | 2.02 (ND) | 2.13, ss_hot ND | extracted, with 56 mohm of clamp strap | met |
| tlp_current | ≥ 1.0 A | 1.026 (least mode) | 1.022, ss_hot | extracted | met |
| ramp_current | ≤ 1.0 mA | 0.0031 | 0.0036, ff_cold | extracted | met |
| startup | ≤ 20 mV | 1.6 | 4.3, ss_hot | extracted | met |
| model_bandwidth | ≤ 10 % | 4.2 | 5.0, ss_cold | model, fitted to extracted | met |
| cdm_gate (stretch) | ≤ 3.0 V | 2.55 | tt only | extracted | met |
| cdm_current (stretch) | ≥ 1.4 A | 1.43 | tt only | extracted | met |
| offset (reported) | none | -37.2 and +40.3 mV, the two 3 sigma figures of 30 samples | tt only | extracted | reported |
| loop_gain | ≥ 26 dB | 24.1 | 22.1, ss_hot | extracted leaves | missed, pending |
| bandwidth_ibias (45, 55 uA) | ≥ 300 MHz | 363 / 385 | 297.3, ss_hot at 45 uA | extracted | missed, pending |
| hd3_ibias (45, 55 uA) | ≤ -50 dBc | -67.6 / -66.8 | -50.5, ss_hot at 55 uA | extracted | met |
| hd3_swing_ibias, gain_ibias | as hd3_swing, gain | | 0.628, 1.952, ff_hot at 45 uA | extracted | met |
| model_bw | ≥ 300 MHz | 390.4 | 319.2, ss_hot | model, fitted to extracted | met |
| offset_ocm | 0.58 to 0.62 V | 0.593 to 0.611 over 30 samples | tt only | extracted | met |
| s11, ac, stability _ocm | 0.57 to 0.62 V | 0.602 | 0.604, ss_hot | extracted | met |
| s11, ac, stability _sum | 0.70 to 0.88 V | 0.789 | 0.777 to 0.795 | extracted | met |
| s11, ac, stability _cmc | 0.35 to 0.65 V | 0.524 | 0.466 to 0.579 | extracted | met |

Each drawn cell also has its own configuration of kind analog (DRC, LVS,
extraction and one row at tt, ss_hot and ff_cold):
esd_pad, esd_line, termination, feedback, cmfb, ota, rail_clamp and
subin_core all end SIGNOFF PASS (the stages read 666 and 321 fF at ss_hot
against their 680 and 350 fF shares). The planted faults are caught:
the quarter-width input pair (bandwidth, the model's own bandwidth model_bw,
and ota_gm in signoff/ota.toml),
the exchanged RC trigger (ramp_current, and clamp_ramp), and the missing
clamp gate via (lvs in signoff/rail_clamp.toml). The whole CI run took
17 min 4 s on 8 cores (doc/notes/ci-time.md).

The sign-off ends SIGNOFF OPEN: the two misses (loop_gain and
bandwidth_ibias) stand in `signoff/pending` with their attempts recorded as
out of reach (doc/attempts/), and the 3.3 V I/O variant is later work. The thinnest specification margins are pm_dm
at ff_cold (1.9 degrees), HD3 at ss_hot (1.9 dB, 0.5 dB with IBIAS 10 %
high) and the bandwidth at ss_hot (6 MHz). doc/notes/amplifier-design.md
has the attempts behind them.

## Sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: esd_pad, esd_line, termination, ota, cmfb, feedback, rail_clamp |
| spice/ | subin_core (the drawn core's connections), subin, line_inductor and bond_pad models |
| layout/ | one Magic Tcl script per leaf (esd_pad and esd_line draw the same stage from layout/lib/esd_stage.tcl with their own sizes), subin_core.tcl that places and wires them, and the resistor marker step |
| benches/ | ngspice testbenches and their post-processing |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| model/ | the real-number SystemVerilog model (subin.sv), its self-checking testbench, the model bench's tone testbench and the long records |
| tests/ | tests of the project's own measurement code, and the planted faults |
| doc/ | datasheet and its table generator, plots and their script, the model's long records, design review and design notes |

## Tools

The project needs the chip machine's EDA set: xschem, ngspice, Magic, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and
KLayout's Python module (matplotlib for the plots, installed by `make plots`),
and `signoff`, the sign-off command. `signoff run signoff/subin.toml` runs every bench at the five corners
and compares each figure with the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in
`signoff/pending`.

On a fresh machine these commands do all the set-up:

```
make typical   # netlists, then the whole input at tt: prints gain and hd3_dbc
make layout    # every leaf and the core as GDS in build/gds
make test      # the model's self-checking testbench, then the project's own tests (installs pytest if needed)
```

`make model-hd3` and `make model-spectrum` write the model's long records to
doc/model/. After a sign-off run, `make plots` and `make datasheet` renew the
datasheet's plots and tables from build/signoff/subin (or `RUN=`).

`.ci/run` builds everything from source, runs `signoff run` on every
configuration in `signoff/` (the drawn cells' own beside the whole input),
prints each one's wall time and `signoff/pending`, and runs `make test`.
`make crossings` runs the benches once at the corners outside the five
(doc/notes/crossings.md).
