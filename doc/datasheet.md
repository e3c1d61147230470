# SUBIN datasheet

SUBIN is a protected 100 ohm differential input for an imaging readout chip in
IHP SG13G2. It takes a sensor signal from a 100 ohm cable at two bond pads,
protects the chip against ESD at those pads, terminates the line in 100 ohm
and drives the ADC's 0.5 pF sampling capacitor on each side with a gain of two
and 300 MHz or more of closed-loop bandwidth. It runs from 1.2 V (1.08 to
1.32 V) over -20 to 85 C and draws about 3.7 mW.

Every figure on this page comes from `signoff run signoff/subin.toml` in
.ci/run on a clean clone, in the run of commit fcd69ce, unless it names another
run. Each table says whether a figure comes from the extracted layout, from
the extracted leaves, or from the real-number model. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 85 C). The electrical, TLP and model
tables are written from that run's report and logs by `make datasheet`
(doc/datasheet_tables.py), and the plots by `make plots`.

## Block diagram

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

Each pad carries the larger of two junction stages (sg13_hv NMOS and PMOS
used as diodes). A 2.5 nH series inductor with a Q of 10 at 1 GHz leads to
the smaller stage at the line node, so the two stage capacitances and the
inductor form a short 50 ohm line per side. The line ends in two 50 ohm rppd
legs whose centre tap goes to VSS through a capacitor, and it feeds the
amplifier through Rin. The amplifier is a folded-cascode sg13_lv OTA, whose
PMOS cascodes are gain-boosted by a small amplifier each, in an
inverting gain-of-two loop (Rf over Rin, with Cf across Rf), with a
resistive-sense common-mode loop that sets the output common mode to VOCM.
An RC-triggered sg13_hv clamp between VDD and VSS carries the pulse current
of the PS and ND modes. OUTP moves with PADP.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| PADP, PADN | in | 0.6 V common mode, 0.3 Vppd for the full output swing | bond pads, driven from a 100 ohm differential source |
| OUTP, OUTN | out | 0.6 V common mode, 0.6 Vppd differential | 0.5 pF load each (the ADC's sampling capacitor) |
| VOCM | in | 0.6 V | output common-mode reference, a gate input, no DC current |
| IBIAS | in | 50 uA into the pin (45 to 55 uA) | amplifier bias from the chip's bias generator |
| VDD | supply | 1.2 V (1.08 to 1.32 V) | |
| VSS | supply | 0 V | also the substrate |

LINEP and LINEN are ports of the drawn core only: the line inductors land
there from outside the core.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Source | | 100 | | ohm differential |
| Input common mode | | 0.6 | | V |
| Output load | | 0.5 | | pF per side |
| VOCM | | 0.6 | | V |
| IBIAS | 45 | 50 | 55 | uA |

## Electrical characteristics

Every row of the specification, then the main rows of the project's own.
"Typical" is the figure at tt (for rows run at two bias currents, 45 and
55 uA in that order); "worst" is the figure nearest its limit over the
corners, with where it was found. The source "extracted core" is the drawn
core extracted by Magic (capacitance only) with the bond pads and line
inductors around it; "extracted leaves" is the stability bench, which needs
the leaves apart to open the loops and adds the core's wiring between them
from the extracted core, with its couplings between the summing, folding and
output nets placed between those nets; "extracted rail_clamp alone" is the
ramp bench. The _ibias rows repeat a row with IBIAS at 45 and 55 uA.

<!-- generated: electrical -->
| Row | What | Limit | Typical (tt) | Worst, where | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| s11 | differential S11 from 10 MHz to 2 GHz at the pads, extracted | ≤ -12 | -20.85 | -17.36, ss_hot | dB | extracted core | met |
| bandwidth | closed-loop -3 dB bandwidth from the pad differential voltage into 0.5 pF per side, extracted | ≥ 300 | 445.4 | 371.8, ss_hot | MHz | extracted core | met |
| pm_dm | phase margin of the differential loop | ≥ 55 | 60.32 | 59.24, ff_cold | deg | extracted leaves | met |
| pm_cm | phase margin of the common-mode loop | ≥ 55 | 76.61 | 71.06, ff_hot | deg | extracted leaves | met |
| hd3 | third harmonic at 0.6 Vppd differential output and 20 MHz | ≤ -50 | -79.29 | -60.91, ff_hot | dBc | extracted core | met |
| hd3_swing | differential output swing at which hd3 is measured | ≥ 0.6 | 0.676 | 0.637, ff_hot | Vppd | extracted core | met |
| gain_typ | main function at the typical corner: differential gain from the pads, whole circuit | ≥ 1.96 and ≤ 2.04 | 2.013 | 2.013, tt | V/V | extracted core | met |
| gain | main function at every corner: differential gain from the pads, whole circuit | ≥ 1.9 and ≤ 2.1 | 2.013 | 2.024, ss_cold | V/V | extracted core | met |
| power | supply power, idle, from a transient | ≤ 7 | 3.739 | 3.739, tt | mW | extracted core | met |
| tlp_stress | highest gate-to-source, drain or bulk voltage of any sg13_lv device under a 1 A, 100 ns TLP in PS, PD, NS and ND, unpowered, extracted | ≤ 2.5 | 1.967 | 2.127, ss_cold | V | extracted core | met |
| tlp_current | plateau current of each TLP mode of the tlp_stress row | ≥ 1 | 1.017 | 1.012, ss_hot | A | extracted core | met |
| ramp_current | rail clamp current during a 10 us supply ramp from 0 | ≤ 1 | 0.015 | 0.0302, ff_hot | mA | extracted rail_clamp alone | met |
| startup | output common-mode error 2 us after a 10 us supply ramp ends | ≤ 20 | 3.883 | 6.002, ff_hot | mV | extracted core | met |
| model_bandwidth | closed-loop bandwidth of the real-number model against the transistors | ≤ 10 | 3.4 | 3.65, ff_cold | % | model, fitted to extracted | met |
| cdm_gate | peak voltage at the amplifier's input gates under a 1.4 A, 200 ps rise, 1 ns pulse, extracted | ≤ 3 | 2.463 | 2.463, tt | V | extracted core | met (stretch) |
| cdm_current | peak current of the cdm_gate pulse | ≥ 1.4 | 1.425 | 1.425, tt | A | extracted core | met (stretch) |
| offset | differential output offset from mismatch, 3 sigma, reported without a limit | reported | -46.39 to 54.03 | 54.03, tt, 3sigma of 30 samples | mV | extracted core | reported |
| model_bw | closed-loop bandwidth of the real-number model with the parameters of the corner | ≥ 300 | 430.1 | 370.2, ss_hot | MHz | model, fitted to extracted | met |
| model_defaults | closed-loop bandwidth of the real-number model at its shipped defaults against the transistors | ≤ 10 | 3.4 | 3.4, tt | % | model, fitted to extracted | met |
| loop_gain | low-frequency differential loop gain, for a gain that holds over the corners | ≥ 26 | 27.77 | 26.13, ff_hot | dB | extracted leaves | met |
| bandwidth_ibias | closed-loop bandwidth with IBIAS at 45 and 55 uA | ≥ 300 | 432.4 / 456.5 | 363.8, ss_hot ibias=45u | MHz | extracted core | met |
| hd3_ibias | third harmonic at 20 MHz with IBIAS at 45 and 55 uA | ≤ -50 | -79.28 / -79.06 | -60.64, ff_hot ibias=45u | dBc | extracted core | met |
| hd3_swing_ibias | output swing of the hd3_ibias row | ≥ 0.6 | 0.674 / 0.677 | 0.634, ff_hot ibias=45u | Vppd | extracted core | met |
| gain_ibias | differential gain from the pads with IBIAS at 45 and 55 uA | ≥ 1.9 and ≤ 2.1 | 2.007 / 2.018 | 2.028, ss_cold ibias=55u | V/V | extracted core | met |
| pm_dm_ibias | phase margin of the differential loop with IBIAS at 45 and 55 uA | ≥ 55 | 60.69 / 60.02 | 58.93, ff_cold ibias=55u | deg | extracted leaves | met |
| pm_cm_ibias | phase margin of the common-mode loop with IBIAS at 45 and 55 uA | ≥ 55 | 76.41 / 76.79 | 71, ff_cold ibias=45u | deg | extracted leaves | met |
| startup_ibias | output common-mode error 2 us after a 10 us supply ramp ends, with IBIAS at 45 and 55 uA | ≤ 20 | 3.996 / 3.736 | 6.022, ff_hot ibias=45u | mV | extracted core | met |
| offset_ocm | output common mode in each mismatch sample, within the 20 mV that the startup row allows | ≥ 0.58 and ≤ 0.62 | 0.59 to 0.611 | 0.611, tt sample 8 | V | extracted core | met |
| sine_ocm | mean output common mode over the sine record: the servo holds it within 5 mV of VOCM = 0.6 V at every corner and bias, and 10 mV off is a servo away from its operating point, worth 1.5 dB of HD3 at ss_hot | ≥ 0.59 and ≤ 0.61 | 0.604 | 0.606, ff_hot | V | extracted core | met |
| sine_ocm_drift | output common mode's mean over the record's last period less that over its first: a servo still settling reads HD3 about 0.2 dB off per mV of drift at ss_hot, so 0.5 mV costs about 0.1 dB | ≥ -0.5 and ≤ 0.5 | -0.0027 | -0.0394, ff_hot | mV | extracted core | met |
| sine_ocm_ibias | sine_ocm with IBIAS at 45 and 55 uA | ≥ 0.59 and ≤ 0.61 | 0.604 / 0.604 | 0.606, ff_hot ibias=45u | V | extracted core | met |
| sine_ocm_drift_ibias | sine_ocm_drift with IBIAS at 45 and 55 uA | ≥ -0.5 and ≤ 0.5 | -0.0028 / -0.003 | -0.044, ff_hot ibias=45u | mV | extracted core | met |
| booster_pm_dm | phase margin of the two boosters' loop, differential | ≥ 60 | 62.95 | 62.06, ss_cold | deg | extracted leaves | met |
| booster_pm_cm | phase margin of the two boosters' loop, common mode | ≥ 60 | 85.41 | 82.85, ff_cold | deg | extracted leaves | met |
| booster_pm_dm_ibias | phase margin of the two boosters' loop, differential, with IBIAS at 45 and 55 uA | ≥ 60 | 62.48 / 63.38 | 61.38, ss_cold ibias=45u | deg | extracted leaves | met |
| booster_pm_cm_ibias | phase margin of the two boosters' loop, common mode, with IBIAS at 45 and 55 uA | ≥ 60 | 84.96 / 85.93 | 82.62, ff_cold ibias=45u | deg | extracted leaves | met |
| peaking | closed-loop gain's rise above its 1 MHz value, whole circuit: the boosters' doublet and the loop's margin | ≤ 1 | 0.0271 | 0.15, ff_cold | dB | extracted core | met |
| peaking_ibias | closed-loop gain's rise above its 1 MHz value with IBIAS at 45 and 55 uA | ≤ 1 | 0.029 / 0.0238 | 0.152, ff_hot ibias=55u | dB | extracted core | met |
| ac_fold | largest distance of a folding node from the boosters' reference at the operating point of the ac bench: both boosters hold their loops (about 25 mV at worst by design, from the booster's finite gain) | ≤ 40 | 9.436 | 22.32, ss_hot | mV | extracted core | met |
| tlp_rail_peak | largest VDD to VSS at the amplifier's supply over each 1 A TLP run, edges included, in PS, PD, NS and ND on PADP and PADN: the plan's clamp budget (1.7 V) and its rail resistance budget (0.1 V) at 1 A | ≤ 1.8 | 1.322 | 1.435, ss_hot | V | extracted core | met |
<!-- end generated -->

The project also holds the operating point of each small-signal bench
(rows s11_ocm, ac_ocm and stability_ocm on the output common mode, *_sum on
the summing nodes and *_cmc on the common-mode control gate), because ngspice
carries on with a transient operating point when DC fails. All of them were
met at every corner in the same run. The sine bench's own operating point is
held by sine_ocm and sine_ocm_drift above: a servo left away from its
operating point would otherwise read as a better HD3. The same bench prints
the least voltage across the PMOS cascodes over its record, with no limit:
0.117 V at worst (ss_cold, 50 uA). The boosters hold the folding nodes, so
HD3 stays below -60 dBc there. The row ac_fold holds each folding node
within 40 mV of the boosters' reference (22.3 mV at worst, ss_hot), and the
booster rows hold the margin of the boosters' own loop, read by a Tian
probe at each booster's output in the stability bench.

## Curves

The plots are made by `make plots` (doc/plots/make_plots.py) from the run
folders of a sign-off run; each names its run and source in its footnote.

![Differential S11 at tt, ss_hot and ff_cold](plots/s11.png)

![Closed-loop gain from the pads](plots/gain.png)

![Output spectrum at 20 MHz, tt](plots/spectrum.png)

## Protection

### Transmission-line pulse

Each mode drives PADP, and then PADN, with a 100 ns pulse of 10 ns rise
behind 50 ohm, with the chip unpowered and the other pins floating (1 Gohm)
apart from the mode's reference rail. The bench sizes the pulse for a
plateau of 1.02 A and reads every sg13_lv device of the extracted core.
Only capacitance is extracted, so the bench puts each block of the 1 A path
on rails of its own and joins them through the drawn path's resistance: each
stage's plates, cuts and strips, the buses, the clamp's straps and the
amplifier's own supply branch, at the kit's high-end sheet and cut values
(doc/notes/layout-protection.md, Path resistance). The current and the pad's
plateau voltage are averages from 70 to 90 % of the pulse. The other
voltages are extremes over the whole run, edges included. The VDD to VSS
column is the rail at the amplifier's supply branch, which the project's row
tlp_rail_peak holds at 1.8 V, the plan's 1.7 V for the clamp and 0.1 V for
the rail resistance at 1 A.

<!-- generated: tlp -->
| Corner | Pulse | Current, plateau (A) | Pad, plateau (V) | Pad, extreme (V) | Line, extreme (V) | VDD to VSS at the amplifier, extreme (V) | Worst sg13_lv, extreme (V), terminal |
|---|---|---|---|---|---|---|---|
| tt | PS on PADP | 1.018 | 5.97 | 6.03 | 5.46 | 1.32 | 1.97, gate to bulk |
| tt | PD on PADP | 1.018 | 4.70 | 4.72 | 4.17 | -0.62 | 0.67, gate to bulk |
| tt | NS on PADP | 1.017 | -3.47 | -3.49 | -3.00 | -0.09 | 0.92, gate to bulk |
| tt | ND on PADP | 1.017 | -4.74 | -4.80 | -4.28 | 1.32 | 1.96, gate to source |
| tt | PS on PADN | 1.018 | 5.97 | 6.03 | 5.46 | 1.32 | 1.97, gate to bulk |
| tt | PD on PADN | 1.018 | 4.70 | 4.72 | 4.17 | -0.62 | 0.67, gate to bulk |
| tt | NS on PADN | 1.017 | -3.47 | -3.49 | -3.00 | -0.09 | 0.92, gate to bulk |
| tt | ND on PADN | 1.017 | -4.74 | -4.80 | -4.28 | 1.32 | 1.96, gate to drain |
| ss_cold | PS on PADP | 1.014 | 6.22 | 6.27 | 5.71 | 1.40 | 2.13, gate to bulk |
| ss_cold | PD on PADP | 1.014 | 4.88 | 4.90 | 4.35 | -0.74 | 0.71, gate to bulk |
| ss_cold | NS on PADP | 1.015 | -3.55 | -3.57 | -3.08 | -0.09 | 0.95, gate to bulk |
| ss_cold | ND on PADP | 1.014 | -4.89 | -4.94 | -4.43 | 1.42 | 2.04, gate to source |
| ss_cold | PS on PADN | 1.014 | 6.22 | 6.27 | 5.71 | 1.40 | 2.13, gate to bulk |
| ss_cold | PD on PADN | 1.014 | 4.88 | 4.90 | 4.35 | -0.74 | 0.71, gate to bulk |
| ss_cold | NS on PADN | 1.015 | -3.55 | -3.57 | -3.08 | -0.09 | 0.95, gate to bulk |
| ss_cold | ND on PADN | 1.014 | -4.89 | -4.94 | -4.43 | 1.42 | 2.04, gate to drain |
| ss_hot | PS on PADP | 1.012 | 6.30 | 6.36 | 5.79 | 1.43 | 2.09, gate to bulk |
| ss_hot | PD on PADP | 1.014 | 4.91 | 4.94 | 4.39 | -0.60 | 0.74, gate to bulk |
| ss_hot | NS on PADP | 1.013 | -3.63 | -3.65 | -3.16 | -0.09 | 0.91, gate to bulk |
| ss_hot | ND on PADP | 1.012 | -5.01 | -5.08 | -4.56 | 1.44 | 2.06, gate to source |
| ss_hot | PS on PADN | 1.012 | 6.30 | 6.36 | 5.79 | 1.43 | 2.09, gate to bulk |
| ss_hot | PD on PADN | 1.014 | 4.91 | 4.94 | 4.39 | -0.60 | 0.74, gate to bulk |
| ss_hot | NS on PADN | 1.013 | -3.63 | -3.65 | -3.16 | -0.09 | 0.91, gate to bulk |
| ss_hot | ND on PADN | 1.012 | -5.01 | -5.08 | -4.56 | 1.44 | 2.06, gate to drain |
| ff_cold | PS on PADP | 1.024 | 5.67 | 5.73 | 5.16 | 1.25 | 1.84, gate to bulk |
| ff_cold | PD on PADP | 1.022 | 4.49 | 4.52 | 3.97 | -0.60 | 0.61, gate to bulk |
| ff_cold | NS on PADP | 1.020 | -3.31 | -3.33 | -2.84 | -0.09 | 0.89, gate to bulk |
| ff_cold | ND on PADP | 1.022 | -4.49 | -4.54 | -4.02 | 1.26 | 1.83, gate to source |
| ff_cold | PS on PADN | 1.024 | 5.67 | 5.73 | 5.16 | 1.25 | 1.84, gate to bulk |
| ff_cold | PD on PADN | 1.022 | 4.49 | 4.52 | 3.97 | -0.60 | 0.61, gate to bulk |
| ff_cold | NS on PADN | 1.020 | -3.31 | -3.33 | -2.84 | -0.09 | 0.88, gate to bulk |
| ff_cold | ND on PADN | 1.022 | -4.49 | -4.54 | -4.02 | 1.26 | 1.83, gate to drain |
| ff_hot | PS on PADP | 1.022 | 5.82 | 5.88 | 5.30 | 1.26 | 1.83, gate to bulk |
| ff_hot | PD on PADP | 1.020 | 4.59 | 4.61 | 4.06 | 0.46 | 0.74, gate to bulk |
| ff_hot | NS on PADP | 1.018 | -3.42 | -3.44 | -2.95 | -0.09 | 0.88, gate to bulk |
| ff_hot | ND on PADP | 1.019 | -4.65 | -4.70 | -4.19 | 1.26 | 1.95, gate to source |
| ff_hot | PS on PADN | 1.022 | 5.82 | 5.88 | 5.30 | 1.26 | 1.83, gate to bulk |
| ff_hot | PD on PADN | 1.020 | 4.59 | 4.61 | 4.06 | 0.46 | 0.74, gate to bulk |
| ff_hot | NS on PADN | 1.018 | -3.42 | -3.44 | -2.95 | -0.09 | 0.88, gate to bulk |
| ff_hot | ND on PADN | 1.019 | -4.65 | -4.70 | -4.19 | 1.26 | 1.96, gate to drain |
<!-- end generated -->

PS and ND are the worst modes, within 0.13 V of each other at every corner:
in PS the current reaches VDD through the stages' PMOS junctions and leaves
through the rail clamp, in ND it leaves VDD through the clamp and reaches
the pad through the stages' NMOS junctions, so either way the amplifier sees
the clamp's voltage on its supply. PS is the worst at ss_cold (2.13 V, gate
to bulk late in the pulse: the rail on the plateau plus the gate clamp's
drop), ND at ff_hot. The two pads read within 1.3 mV of each other in every
mode. The rail's peak over the run, edges included, is at most 1.44 V (ND
at ss_hot), since the clamp's coupling capacitor turns it on with the edge
(doc/notes/rail-clamp-peak.md). The waveforms of the worst case are below.

![TLP waveforms of the worst mode](plots/tlp.png)

In PS the pad stage's sg13_hv NMOS holds the pad's whole voltage across its
drain, 5.97 V at tt and 6.30 V at ss_hot on the plateau. The kit's model of that device has no
drain breakdown, and the stage's NMOS is fully silicided and unballasted (the
drawn esd_pad has no salicide block), so whether a finger snaps back there
and takes the whole current is a question for the process's ESD data, which
these benches cannot judge.

At a 2 A plateau (doc/notes/tlp-2a.md, from `make tlp-2a` at commit 97f7cac)
the worst sg13_lv gate voltage is 2.385 V at tt, 0.115 V under the 2.5 V of
tlp_stress, and 2.552 V at ss_hot, 0.052 V over it, with the pad 10.6 V
above VSS in PS at ss_hot. The design's margin therefore reaches about 2 A
at tt and falls just short of it at ss_hot.

### CDM-like pulse

A 1.4 A pulse with a 200 ps rise and 1 ns duration into PADP (the
specification's stretch row, tt only) raises the amplifier's input gates to
2.46 V, against 3 V, with a peak current of 1.43 A (extracted core).

### Supply ramp

During a 10 us ramp of VDD from 0, the rail clamp draws 0.015 mA at tt and
0.030 mA at worst (ff_hot), in the ramp bench on the extracted rail_clamp
alone. The coupling capacitor from VDD to the clamp gate, which turns the
clamp on with the edge of a pulse, also lifts the gate during the ramp until
the driver's NMOS conducts. The clamp then draws tens of microamperes, well
under the 1 mA limit, and the RC trigger does not fire on a normal power-up.

## Start-up

Two microseconds after the 10 us supply ramp ends, the output common mode is
within 3.9 mV of its final value at tt and 6.0 mV at worst
(ff_hot), against the 20 mV limit (extracted core). With IBIAS at 45 and
55 uA the worst is 6.0 mV (ff_hot, 45 uA). The
common-mode loop, the boosters and the bias need no start-up circuit: a
booster output at either rail drives its folding node the way that brings
it back.

## Mismatch

Thirty mismatch samples with fixed seeds at tt (extracted core) give a
differential output offset of -46.4 and +54.0 mV as the two 3 sigma
figures about the mean. The offsets are untrimmed, and the specification
reports this figure without a limit. The output common mode stays between
0.590 and 0.611 V over the same samples. The draws follow the extracted
devices' order, so a change to any drawn cell draws new samples, and 30
samples leave the 3 sigma figure uncertain by about 13 %. With 100 samples
(`signoff sim signoff/subin.toml offset --corner tt --samples 100`, run once
outside CI) the sigma is 17.2 mV, against 15.5 mV for the same 100-sample run
on the design before the protection changes (commit 29c61f7), whose 30
samples had given -36.4 and +45.9 mV. The amplifier is the same in both, so
the difference is that of the draws.

## Model

model/subin.sv is a real-number SystemVerilog model of the path from the
pads to the outputs, for chip-level simulation in Icarus Verilog or any
simulator with real ports. It solves the half circuit with differential
voltages: the line inductor and the line node's admittance, the summing node
with Rin, Rf and Cf, and the ota as a transconductor that saturates as a tanh,
lags by its folding node and has an output conductance that rises with the
swing. The outputs clip smoothly at the output stage's levels, and their
common mode follows VOCM through the common-mode loop's pole. The model
steps every 5 ps, 100 steps per period at 2 GHz.

| Port | Type | Meaning |
|---|---|---|
| padp, padn | input real | pad voltages (V) |
| vocm | input real | output common-mode reference (V) |
| outp, outn | output real | output voltages (V), 0.5 pF load included |

The model's inputs are the pad voltages themselves and draw no current, so
a chip-level bench drives them with what the pads see: from a matched 100 ohm
source, half the source's open-circuit voltage (S11 is below -17 dB at every
corner). The defaults are the tt fit, so the model as shipped is the tt row
of the table below, and the model_defaults row of the electrical table holds
it against the transistors. The model bench (`model` in signoff/subin.toml,
benches/model.py) fits every parameter at each corner from block
simulations of the extracted leaves (the ota's AC two-port with the loop
opened in AC only, its large-signal currents, the feedback network's
admittances) and of the extracted core (the line, the common-mode response
and a DC swing sweep for the clipping levels). It then runs the model in
Icarus on the same frequencies as the transistors' AC and compares the two
closed-loop bandwidths. It writes the corner's parameters as
build/signoff/subin/spec/model/CORNER/subin_params.svh, a macro for the
instance:

```
`include "subin_params.svh"
subin #(`SUBIN_PARAMS) xin (.padp(padp), .padn(padn), .vocm(vocm), .outp(outp), .outn(outn));
```

<!-- generated: model -->
| Corner | Transistors (MHz) | Model (MHz) | Error (%) | Gain, transistors | Gain, model | gm (mS) | r_out (kohm) | Output limits (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 445.3 | 430.1 | 3.40 | 2.0212 | 2.0214 | 8.63 | 46.4 | 0.055 to 1.148 |
| ss_cold | 412.6 | 399.1 | 3.29 | 2.0340 | 2.0342 | 8.92 | 43.9 | 0.131 to 1.053 |
| ss_hot | 371.7 | 370.2 | 0.42 | 2.0130 | 2.0133 | 7.39 | 38.9 | 0.133 to 1.042 |
| ff_cold | 519.4 | 500.4 | 3.65 | 2.0192 | 2.0193 | 9.77 | 48.0 | 0.029 to 1.215 |
| ff_hot | 468.2 | 454.1 | 3.02 | 1.9947 | 1.9947 | 8.17 | 32.6 | 0.042 to 1.219 |
<!-- end generated -->

The model reads 0.4 to 3.7 % below the transistors. Its fit takes the
leaves with the core's wiring as lumped loads to ground, while the
transistors' figure comes from the extracted core as a whole. The model
has no booster of its own: the fitted transconductance, lag and output
conductance of the ota are taken with its boosters working.

`make model-test` runs the model's self-checking testbench (model/subin_tb.sv)
against the same equations solved in closed form: gain, the gain at the -3 dB
frequency and at half and twice it, the clipping levels and the common mode;
it fails on any non-finite output. `make model-hd3` and `make model-spectrum`
write the long records doc/model/hd3_swing.md and doc/model/spectrum_20mhz.md
from the model (at its tt defaults unless `PARAMS=` names a corner's run
folder). At 0.6 Vppd and 20 MHz the model with its former tt defaults (those
of the first fit) gave HD3 of -70.7 dBc, where
the extracted core gave -67.3 dBc before the boosters (-79.3 dBc now); the model's HD3 comes from the ota's
output conductance and its saturating transconductance only, so it is a
guide to the trend with swing and not a replacement for the sine bench. With
the parameters fitted at ss_hot (doc/model/hd3_swing_ss_hot.md) it gives
-53.2 dBc at 0.59 Vppd against -51.9 dBc from the extracted core in the run
of 8d037da, and it crosses the specification's -50 dBc near 0.7 Vppd. Those
records came before the smaller sense bypass capacitors of the cmfb and
before the boosted cascodes, and were not rerun.

## Layout

![Drawn core](plots/layout.png)

The drawn core (layout/subin_core.tcl over one Magic script per leaf) is
382.7 um by 542.7 um. The rail clamp sits at the bottom with its VSS stripes
below its VDD stripes. Each pad stage sits beside the clamp, its VSS plate
part of the clamp's top VSS stripe and its VDD plate on two VDD stripes, and
its node plate runs out to the core's edge, where the bond pad's lead lands.
Each line stage stays by the termination with its own buses, TopMetal2 over
TopMetal1, from the clamp's stripes. The stage columns are mirrored about the
centre line. The termination, the feedback network, the ota and the cmfb
stack up the centre line, so the line and summing nodes stay short. The two
boosters sit either side of the ota, mirrored, with their input, reference
and output pins in line with the ota's folding-node, reference and
cascode-gate pins, so those nets are straight Metal4 leads of 4 um. The
amplifier's supply is its own branch from the clamp's stripes, so the pulse
current in the stage buses never flows through it. The clamp's N+ rows are
cut into segments with ptap columns between them, so that no N+ lies more
than 20 um from a tie (the kit's latch-up rule LU.b, which its DRC deck
checks only as "touches a tie"); the layout scripts of the clamp and the
stages compute that distance and stop above 20 um. The clamp's TopMetal2
stripes, and its VSS and VDD, are 5 um apart for the kit's rule TM2.bR
(5 um beside a line wider than 5 um over a run of more than 50 um), which
the kit's deck, with KLayout's shielding, does not find between two wide
lines or inside one polygon; `make layout`
measures it on every GDS (layout/tm2_wide_space.py) and finds no space
under 5 um.

The bond pads and the line inductors are outside the core. The pads are the
kit's bondpad cell with an estimated 80 fF, and the inductors are lumped
models (spice/line_inductor.sp). Only capacitance is extracted. Each leaf and
the core pass the kit's DRC and an LVS match in their own configurations.

## Integration

- **Bond wires and line inductor.** The 2.5 nH between each pad and LINEP or
  LINEN is part of the match, and the benches model it with a Q of 10 at
  1 GHz (1.6 ohm in series, which gives the 3 % gap between pad and line that
  the gain includes). The S11 figures are taken at the pads, so a bond wire's
  inductance in front of them is outside what was simulated and must be kept
  short or included in the package model.
- **Decoupling.** The rail clamp holds VDD during a pulse, not during
  operation, so VDD needs the chip's own decoupling next to the core. The
  clamp's RC trigger has a time constant of 0.5 to 1.3 us over the corners
  (doc/notes/esd-protection.md), and a capacitor from VDD to the clamp's
  gate turns it on with the edge of a pulse. It draws tens of microamperes
  on a 10 us ramp. A much faster supply ramp would turn the clamp on for its
  duration.
- **VOCM.** A gate input of the cmfb. Drive it from a 0.6 V reference with an
  output impedance of a few kohm or less (the benches use 1 kohm). The output
  common mode follows it through the common-mode loop, whose -3 dB frequency
  is in the tens of MHz.
- **IBIAS.** 50 uA sunk into the pin from a current source with 10 Mohm or
  more of output resistance. It also biases the two boosters. The bandwidth,
  HD3, swing, gain, phase margins (the boosters' loops too), peaking,
  start-up and the sine bench's operating point were also run at 45 and
  55 uA at every corner, and all of them hold there.
- **Outputs.** Each output is designed for 0.5 pF to VSS. The common-mode
  loop and the phase margin assume that load; a larger load lowers the
  bandwidth, a smaller one the phase margin.

## Open items

These stand in signoff/pending:

- **3.3 V I/O variant.** Later work, not started, with the findings V1 to V6
  of its review.

Not judged by any bench here: the drain breakdown of the pad stage's
sg13_hv NMOS in PS (see Transmission-line pulse), which needs the process's
ESD data.
