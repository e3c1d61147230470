# SUBIN datasheet

SUBIN is a protected 100 ohm differential input for an imaging readout chip in
IHP SG13G2. It takes a sensor signal from a 100 ohm cable at two bond pads,
protects the chip against ESD at those pads, terminates the line in 100 ohm
and drives the ADC's 0.5 pF sampling capacitor on each side with a gain of two
and 300 MHz or more of closed-loop bandwidth. It runs from 1.2 V (1.08 to
1.32 V) over -20 to 85 C and draws about 3 mW.

Every figure on this page comes from `signoff run signoff/subin.toml` in
.ci/run on a clean clone, in the run of commit RUN, unless it names another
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
amplifier through Rin. The amplifier is a folded-cascode sg13_lv OTA in an
inverting gain-of-two loop (Rf over Rin, with Cf across Rf), with a
resistive-sense common-mode loop that sets the output common mode to VOCM.
An RC-triggered sg13_hv clamp between VDD and VSS carries the pulse current
of the PD and NS modes. OUTP moves with PADP.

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
the leaves apart to open the loops and adds the core's wiring between them as
lumped loads.

<!-- generated: electrical -->
<!-- end generated -->

The project also holds the operating point of each small-signal bench
(rows s11_ocm, ac_ocm and stability_ocm on the output common mode, *_sum on
the summing nodes and *_cmc on the common-mode control gate), because ngspice
carries on with a transient operating point when DC fails. All of them were
met at every corner in the same run.

## Curves

The plots are made by `make plots` (doc/plots/make_plots.py) from the run
folders of a sign-off run; each names its run and source in its footnote.

![Differential S11 at tt, ss_hot and ff_cold](plots/s11.png)

![Closed-loop gain from the pads](plots/gain.png)

![Output spectrum at 20 MHz, tt](plots/spectrum.png)

## Protection

### Transmission-line pulse

Each mode drives PADP with a 100 ns, 10 ns rise pulse behind 50 ohm, with the
chip unpowered and the other pins floating (1 Gohm) apart from the mode's
reference rail. The bench sizes the pulse for a plateau of 1.02 A and reads
every sg13_lv device of the extracted core. In PS and ND the clamp's strap
and via resistance R_k (56 mohm, computed from the drawn straps in
doc/notes/layout-protection.md) adds I x R_k to the amplifier's rail. The
table gives the plateau voltages, averaged from 70 to 90 % of the pulse.

<!-- generated: tlp -->
<!-- end generated -->

ND is the worst mode at every corner: the pulse enters at VDD, crosses the
pad stage's PMOS diode and leaves through the rail clamp, so the amplifier
sees the clamp's voltage on its supply. The waveforms of the worst case are
below.

![TLP waveforms of the worst mode](plots/tlp.png)

### CDM-like pulse

A 1.4 A pulse with a 200 ps rise and 1 ns duration into PADP (the
specification's stretch row, tt only) raises the amplifier's input gates to
CDM_GATE V at most, against 3 V, with a peak current of CDM_CURRENT A
(extracted core).

### Supply ramp

During a 10 us ramp of VDD from 0, the rail clamp draws RAMP_TT mA at tt and
RAMP_WORST mA at worst (RAMP_WHERE), three decades under the 1 mA limit, so the
RC trigger does not fire on a normal power-up (extracted core).

## Start-up

Two microseconds after the 10 us supply ramp ends, the output common mode is
within STARTUP_TT mV of its final value at tt and STARTUP_WORST mV at worst
(STARTUP_WHERE), against the project's 20 mV (extracted core). The
common-mode loop and the bias need no start-up circuit.

## Mismatch

Thirty mismatch samples with fixed seeds at tt (extracted core) give a
differential output offset of OFFSET_LOW and +OFFSET_HIGH mV as the two 3 sigma
figures about the mean. The offsets are untrimmed, and the specification
reports this figure without a limit. The output common mode stays between
OCM_LOW and OCM_HIGH V over the same samples.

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

The defaults are the tt fit. The model bench (`model` in signoff/subin.toml,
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
<!-- end generated -->

The model reads about 4 to 5 % above the transistors at every corner. Its
fit takes the leaves with the core's wiring as lumped loads, as the stability
bench does, while the transistors' figure comes from the extracted core as a
whole.

`make model-test` runs the model's self-checking testbench (model/subin_tb.sv)
against the same equations solved in closed form: gain, the gain at the -3 dB
frequency and at half and twice it, the clipping levels and the common mode;
it fails on any non-finite output. `make model-hd3` and `make model-spectrum`
write the long records doc/model/hd3_swing.md and doc/model/spectrum_20mhz.md
from the model. At 0.6 Vppd and 20 MHz the model gives HD3 of MODEL_HD3 dBc
at its tt defaults, where the extracted core gives TR_HD3 dBc; the model's HD3
comes from the ota's output conductance and its saturating transconductance
only.

## Layout

![Drawn core](plots/layout.png)

The drawn core (layout/subin_core.tcl over one Magic script per leaf) is
320.0 um by 549.5 um. The rail clamp sits at the bottom with its VSS stripes
below its VDD stripes. The two stage columns (esd_pad and esd_line) are
mirrored about the centre line, each with its rail buses outside it, VDD on
TopMetal2 and VSS on TopMetal1. The termination, the feedback network, the
ota and the cmfb stack up the centre line, so the line and summing nodes stay
short. The amplifier's supply is its own branch from the clamp's stripes, so
the pulse current in the stage buses never flows through it.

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
  (doc/notes/esd-protection.md) and draws microamperes on a 10 us ramp; a
  much faster supply ramp would turn the clamp on for its duration.
- **VOCM.** A gate input of the cmfb. Drive it from a 0.6 V reference with an
  output impedance of a few kohm or less (the benches use 1 kohm). The output
  common mode follows it through the common-mode loop, whose -3 dB frequency
  is in the tens of MHz.
- **IBIAS.** 50 uA sunk into the pin from a current source with 10 Mohm or
  more of output resistance. Every row was also run at 45 and 55 uA; the
  bandwidth falls 3 MHz short at ss_hot with 45 uA (see below).
- **Outputs.** Each output is designed for 0.5 pF to VSS. The common-mode
  loop and the phase margin assume that load; a larger load lowers the
  bandwidth, a smaller one the phase margin.

## Open items

These stand in signoff/pending, with their best figures:

- **Loop gain.** The differential loop gain at low frequency is 22 to 25 dB
  against the project's 26 dB (worst at ss_hot). The folding sources limit
  the ota's output resistance. The gain rows hold because the feedback ratio
  is centred for this loop gain. Five attempts are recorded in
  doc/notes/amplifier-design.md.
- **Bandwidth at 45 uA.** With IBIAS 10 % low, the bandwidth at ss_hot is
  297.3 MHz against 300 MHz. The phase margin at ff_cold and this row pull the
  loop's crossover in opposite directions; three attempts are recorded.
- **Output offset.** Untrimmed; the lift sources and the input pair dominate.
  Longer lift devices would lower it but cost phase margin that the layout
  has no room for.
- **3.3 V I/O variant.** Later work, not started.
