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
| IBIAS | in | 50 uA into the pin, 45 to 55 uA | amplifier bias; the rows that depend on it are also run at 45 and 55 uA (see Results) |
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |

## Results

Figures from `signoff run signoff/subin.toml` in `.ci/run` on a clean clone
with an empty HOME, in the run of commit 514c991. Every cell is drawn, so every
whole-input bench simulates the extracted subin_core (Magic, capacitance
only). The stability bench simulates the extracted leaves, with the core's
wiring between them added from the extracted core and its couplings between
the summing, folding and output nets placed between those nets. The ramp
bench simulates the extracted rail_clamp alone. Each row was run at tt,
ss_cold, ss_hot, ff_cold and ff_hot unless the specification sets it at tt
alone. The rows after offset are the project's own.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| s11 | ≤ -12 dB | -21.0 | -17.5, ss_hot | extracted | met |
| bandwidth | ≥ 300 MHz | 390.3 | 320.1, ss_hot | extracted | met |
| pm_dm | ≥ 55 deg | 59.8 | 56.8, ff_cold | extracted leaves | met |
| pm_cm | ≥ 55 deg | 74.1 | 71.5, ff_cold | extracted leaves | met |
| hd3 | ≤ -50 dBc | -67.3 | -52.3, ss_hot | extracted | met |
| hd3_swing | ≥ 0.6 Vppd | 0.675 | 0.631, ff_hot | extracted | met |
| gain_typ | 1.96 to 2.04 | 2.009 | tt only | extracted | met |
| gain | 1.9 to 2.1 | 2.009 | 1.963, ff_hot | extracted | met |
| power | ≤ 7 mW | 2.97 | tt only | extracted | met |
| tlp_stress | ≤ 2.5 V | 2.02 (ND) | 2.13, ss_cold ND | extracted, with 56 mohm of clamp strap | met |
| tlp_current | ≥ 1.0 A | 1.026 (least mode) | 1.022, ss_hot | extracted | met |
| ramp_current | ≤ 1.0 mA | 0.0031 | 0.0036, ff_cold | extracted rail_clamp alone | met |
| startup | ≤ 20 mV | 1.6 | 4.3, ss_hot | extracted | met |
| model_bandwidth | ≤ 10 % | 4.35 | 5.12, ss_cold | model, fitted to extracted | met |
| cdm_gate (stretch) | ≤ 3.0 V | 2.55 | tt only | extracted | met |
| cdm_current (stretch) | ≥ 1.4 A | 1.43 | tt only | extracted | met |
| offset (reported) | none | -27.3 and +28.6 mV, the two 3 sigma figures of 30 samples | tt only | extracted | reported |
| loop_gain | ≥ 26 dB | 24.1 | 22.1, ss_hot | extracted leaves | missed, pending |
| model_bw | ≥ 300 MHz | 407.1 | 334.4, ss_hot | model, fitted to extracted | met |
| bandwidth_ibias | ≥ 300 MHz | 378.5 / 401.0 | 311.3, ss_hot at 45 uA | extracted | met |
| hd3_ibias | ≤ -50 dBc | -67.6 / -66.8 | -51.0, ss_hot at 55 uA | extracted | met |
| hd3_swing_ibias | ≥ 0.6 Vppd | 0.673 / 0.677 | 0.628, ff_hot at 45 uA | extracted | met |
| gain_ibias | 1.9 to 2.1 | 2.002 / 2.014 | 1.952, ff_hot at 45 uA | extracted | met |
| pm_dm_ibias | ≥ 55 deg | 60.2 / 59.5 | 56.4, ff_cold at 55 uA | extracted leaves | met |
| pm_cm_ibias | ≥ 55 deg | 74.5 / 73.9 | 71.1, ff_cold at 55 uA | extracted leaves | met |
| startup_ibias | ≤ 20 mV | 1.6 / 1.6 | 5.1, ss_hot at 55 uA | extracted | met |
| sine_ocm, sine_ocm_ibias | 0.59 to 0.61 V | 0.602 | 0.605, ss_hot at 55 uA | extracted | met |
| sine_ocm_drift, sine_ocm_drift_ibias | -0.5 to 0.5 mV | 0.011 | 0.098, ss_hot at 55 uA | extracted | met |
| offset_ocm | 0.58 to 0.62 V | 0.595 to 0.610 over 30 samples | tt only | extracted | met |
| s11, ac, stability _ocm | 0.57 to 0.62 V | 0.602 | 0.604, ss_hot | extracted | met |
| s11, ac, stability _sum | 0.70 to 0.88 V | 0.789 | 0.777 to 0.795 | extracted | met |
| s11, ac, stability _cmc | 0.35 to 0.65 V | 0.524 | 0.466 to 0.579 | extracted | met |

Where two figures stand in the tt column, they are at 45 and 55 uA. The
rows that the bias moves are run at 45, 50 and 55 uA at every corner:
bandwidth, hd3, hd3_swing, gain, pm_dm, pm_cm, startup, sine_ocm and
sine_ocm_drift (50 uA in the specification's rows, 45 and 55 uA in the
_ibias rows). s11, power, loop_gain, the model rows, offset, offset_ocm and
the operating-point rows run at 50 uA only. tlp and cdm pulse the unpowered
chip and ramp the clamp alone, so IBIAS plays no part in them. The sine
bench also prints the least voltage across the PMOS cascodes over its
record (cascode_min_v), with no row: 0.134 V at worst (ss_cold, 55 uA).

Each drawn cell also has its own configuration of kind analog (DRC, LVS,
extraction and one row at tt, ss_hot and ff_cold):
esd_pad, esd_line, termination, feedback, cmfb, ota, rail_clamp and
subin_core all end SIGNOFF PASS (the stages read 666 and 321 fF at ss_hot
against their 680 and 350 fF shares). The planted faults are caught:
the quarter-width input pair (bandwidth, 212.2 MHz at ss_hot, the model's
own bandwidth model_bw, 213.5 MHz, and ota_gm in signoff/ota.toml),
the exchanged RC trigger (ramp_current, 148 to 402 mA, and clamp_ramp), and the missing
clamp gate via (lvs in signoff/rail_clamp.toml). The whole CI run took
10 min 23 s on 8 cores, with 55 minutes of user and system CPU time
(doc/notes/ci-time.md).

The sign-off ends SIGNOFF OPEN: loop_gain stands in `signoff/pending` with
its five attempts recorded as out of reach (doc/attempts/), beside the
findings of the design reviews that wait for later work and the 3.3 V I/O
variant. The thinnest specification margins are pm_dm at ff_cold with
55 uA (1.4 degrees), HD3 at ss_hot with 55 uA (1.0 dB) and the bandwidth at
ss_hot with 45 uA (11 MHz). doc/notes/amplifier-design.md has the attempts
behind them.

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
