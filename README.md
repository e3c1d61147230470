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
with an empty HOME, in the run of commit fcd69ce. Every cell is drawn, so every
whole-input bench simulates the extracted subin_core (Magic, capacitance
only). The stability bench simulates the extracted leaves, with the core's
wiring between them added from the extracted core and its couplings between
the summing, folding, gate and output nets placed between those nets. The
ramp bench simulates the extracted rail_clamp alone. Each row was run at tt,
ss_cold, ss_hot, ff_cold and ff_hot unless the specification sets it at tt
alone. The rows after offset are the project's own.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| s11 | ≤ -12 dB | -20.9 | -17.4, ss_hot | extracted | met |
| bandwidth | ≥ 300 MHz | 445.4 | 371.8, ss_hot | extracted | met |
| pm_dm | ≥ 55 deg | 60.3 | 59.2, ff_cold | extracted leaves | met |
| pm_cm | ≥ 55 deg | 76.6 | 71.1, ff_hot | extracted leaves | met |
| hd3 | ≤ -50 dBc | -79.3 | -60.9, ff_hot | extracted | met |
| hd3_swing | ≥ 0.6 Vppd | 0.676 | 0.637, ff_hot | extracted | met |
| gain_typ | 1.96 to 2.04 | 2.013 | tt only | extracted | met |
| gain | 1.9 to 2.1 | 2.013 | 2.024, ss_cold | extracted | met |
| power | ≤ 7 mW | 3.74 | tt only | extracted | met |
| tlp_stress | ≤ 2.5 V | 1.97 (PS) | 2.13, ss_cold PS on PADN | extracted, with the drawn path's resistance | met |
| tlp_current | ≥ 1.0 A | 1.017 (least pulse) | 1.012, ss_hot | extracted | met |
| ramp_current | ≤ 1.0 mA | 0.015 | 0.030, ff_hot | extracted rail_clamp alone | met |
| startup | ≤ 20 mV | 3.9 | 6.0, ff_hot | extracted | met |
| model_bandwidth | ≤ 10 % | 3.40 | 3.65, ff_cold | model, fitted to extracted | met |
| cdm_gate (stretch) | ≤ 3.0 V | 2.46 | tt only | extracted | met |
| cdm_current (stretch) | ≥ 1.4 A | 1.43 | tt only | extracted | met |
| offset (reported) | none | -46.4 and +54.0 mV, the two 3 sigma figures of 30 samples | tt only | extracted | reported |
| tlp_rail_peak | ≤ 1.8 V | 1.32 | 1.44, ss_hot ND | extracted, with the drawn path's resistance | met |
| loop_gain | ≥ 26 dB | 27.8 | 26.1, ff_hot | extracted leaves | met |
| model_bw | ≥ 300 MHz | 430.1 | 370.2, ss_hot | model, fitted to extracted | met |
| model_defaults | ≤ 10 % | 3.40 | tt only | model at its shipped defaults (the tt fit) | met |
| bandwidth_ibias | ≥ 300 MHz | 432.4 / 456.5 | 363.8, ss_hot at 45 uA | extracted | met |
| hd3_ibias | ≤ -50 dBc | -79.3 / -79.1 | -60.6, ff_hot at 45 uA | extracted | met |
| hd3_swing_ibias | ≥ 0.6 Vppd | 0.675 / 0.677 | 0.634, ff_hot at 45 uA | extracted | met |
| gain_ibias | 1.9 to 2.1 | 2.007 / 2.018 | 2.028, ss_cold at 55 uA | extracted | met |
| pm_dm_ibias | ≥ 55 deg | 60.7 / 60.0 | 58.9, ff_cold at 55 uA | extracted leaves | met |
| pm_cm_ibias | ≥ 55 deg | 76.4 / 76.8 | 71.0, ff_cold at 45 uA | extracted leaves | met |
| startup_ibias | ≤ 20 mV | 4.0 / 3.7 | 6.0, ff_hot at 45 uA | extracted | met |
| booster_pm_dm | ≥ 60 deg | 62.9 | 62.1, ss_cold | extracted leaves | met |
| booster_pm_cm | ≥ 60 deg | 85.4 | 82.9, ff_cold | extracted leaves | met |
| booster_pm_dm_ibias | ≥ 60 deg | 62.5 / 63.4 | 61.4, ss_cold at 45 uA | extracted leaves | met |
| booster_pm_cm_ibias | ≥ 60 deg | 85.0 / 85.9 | 82.6, ff_cold at 45 uA | extracted leaves | met |
| peaking, peaking_ibias | ≤ 1 dB | 0.027 | 0.152, ff_hot at 55 uA | extracted | met |
| ac_fold | ≤ 40 mV | 9.4 | 22.3, ss_hot | extracted | met |
| sine_ocm, sine_ocm_ibias | 0.59 to 0.61 V | 0.604 | 0.606, ff_hot at 45 uA | extracted | met |
| sine_ocm_drift, sine_ocm_drift_ibias | -0.5 to 0.5 mV | -0.003 | -0.044, ff_hot at 45 uA | extracted | met |
| offset_ocm | 0.58 to 0.62 V | 0.590 to 0.611 over 30 samples | tt only | extracted | met |
| s11, ac, stability _ocm | 0.57 to 0.62 V | 0.604 | 0.606, ff_hot | extracted | met |
| s11, ac, stability _sum | 0.70 to 0.88 V | 0.784 | 0.767 to 0.796 | extracted | met |
| s11, ac, stability _cmc | 0.35 to 0.65 V | 0.539 | 0.492 to 0.584 | extracted | met |

Where two figures stand in the tt column, they are at 45 and 55 uA. The
rows that the bias moves are run at 45, 50 and 55 uA at every corner:
bandwidth, hd3, hd3_swing, gain, pm_dm, pm_cm, the booster loops, peaking,
startup, sine_ocm and sine_ocm_drift (50 uA in the specification's rows, 45
and 55 uA in the _ibias rows). s11, power, loop_gain, ac_fold, the model
rows, offset, offset_ocm and the operating-point rows run at 50 uA only. tlp
and cdm pulse the unpowered chip and ramp the clamp alone, so IBIAS plays no
part in them. The tlp bench runs PS, PD, NS and ND on each pad, eight pulses
at every corner, with each block of the 1 A path on rails of its own inside
the extracted core, joined through the resistance of the drawn path
(doc/notes/tlp-bench.md). It also prints the pad's plateau voltage in PS,
with no limit: 5.97 V at tt and 6.30 V at worst (ss_hot). The kit's sg13_hv model has no drain breakdown,
so that voltage on the stage's silicided, unballasted NMOS needs the
process's ESD data. At a 2 A plateau (doc/notes/tlp-2a.md, `make tlp-2a`)
the worst sg13_lv gate voltage is 2.39 V at tt and 2.55 V at ss_hot. The sine bench also prints the least voltage across the PMOS
cascodes over its record (cascode_min_v), with no row: 0.117 V at worst
(ss_cold, 50 uA).

The PMOS cascodes of the ota are gain-boosted (doc/notes/booster.md): a
small folded-cascode booster per side holds each folding node at a
reference, which brings the share of the pair's current that reaches the
output to 0.96 or more and the loop gain over 26 dB at every corner. The
stability bench probes each booster's own loop, differential and common
mode.

Each drawn cell also has its own configuration of kind analog (DRC, LVS,
extraction and its rows at tt, ss_hot and ff_cold, the clamp's also at
ss_cold): esd_pad, esd_line,
termination, feedback, cmfb, ota, booster, rail_clamp and subin_core all end
SIGNOFF PASS (the booster's own DC gain is 21.1 dB at worst, ss_hot, against
20 dB, and the clamp alone holds its rail at 1.48 V at worst (ss_cold) on the edge of a 1 A
pulse, against 1.7 V). The planted faults are caught: the quarter-width input pair
(bandwidth, the model's own bandwidth model_bw, and ota_gm in
signoff/ota.toml), the exchanged RC trigger (ramp_current and clamp_ramp),
the missing clamp gate via (lvs in signoff/rail_clamp.toml), and one
booster with its input and reference exchanged in the core (ac_fold). The
whole CI run took 8 min 53 s on 8 cores, with 49.0 minutes of user and system
CPU time (doc/notes/ci-time.md). The design notes cite the CI run of a19f89c
where this run gives the same figures, and this run where it does not: the
tlp figures, the rail clamp's own rows and the mismatch samples.

`signoff`'s drc runs the kit's KLayout deck, whose rule TM2.bR (5 um of
TopMetal2 space beside a line wider than 5 um over a run of more than
50 um) measures TopMetal2 against its own wide part with KLayout's
shielding on. The coincident edges shield pairs, so the deck misses a
space between two wide lines and a slot inside one polygon (it finds a wide
line beside a separate narrow one), which is where such spaces lie in these
cells. So `make layout` measures TM2.bR on every GDS it writes
with layout/tm2_wide_space.py, the deck's separation with shielding off, and
removes a GDS that has a space under 5 um. Every leaf and the core read
none: the clamp's TopMetal2 stripes, and its VSS and VDD, are 5 um apart
(layout/lib/clamp_stripes.tcl), and so are the core's VOCM and IBIAS
columns. tests/test_tm2_wide_space.py gives the check known spaces and a
rail clamp drawn with 3.3 um between its stripes
(tests/cases/clamp_stripes_narrow_gaps.patch), which it must find.

The sign-off ends SIGNOFF PASS. signoff/pending holds the 3.3 V I/O variant
and the findings of its review. The
thinnest specification margins are pm_dm at ff_cold with 55 uA (3.9
degrees) and the swing at ff_hot with 45 uA (0.034 Vppd); the booster loop
keeps 1.4 degrees over the project's 60 at ss_cold with 45 uA.

## Sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: esd_pad, esd_line, termination, ota, booster, cmfb, feedback, rail_clamp |
| spice/ | subin_core (the drawn core's connections), subin, line_inductor and bond_pad models |
| layout/ | one Magic Tcl script per leaf (esd_pad and esd_line draw the same stage from layout/lib/esd_stage.tcl with their own sizes, and the clamp's stripes are in layout/lib/clamp_stripes.tcl), subin_core.tcl that places and wires them, the resistor marker step and the TM2.bR check |
| benches/ | ngspice testbenches, their post-processing, and fingers.py, which merges the extracted core's equal sg13_hv fingers for the tlp and model benches |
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
(doc/notes/crossings.md), and `make tlp-2a` the tlp bench at a 2 A plateau at
tt and ss_hot, written to doc/notes/tlp-2a.md with its failures.
