# Amplifier: first transistor cut

The amplifier is a single-stage NMOS-input folded cascode (ota) with a
resistive-sense common-mode loop (cmfb) and an rppd feedback network
(feedback). In the first cut spice/amplifier.sp joined the three leaves and
added estimated wire loads (20 fF on each summing node, 50 fF on each
output); the drawn core (spice/subin_core.sp, layout/subin_core.tcl) has
replaced it. The first tables below are from the schematic netlists at the
five sign-off corners, the later sections from the extracted layout.

The PMOS cascodes are now gain-boosted (booster.md). That revision changed
the folding sources (230 um at L = 0.2 um), the PMOS cascodes (100 um at
L = 0.13 um, gates from the boosters), the sinks (13.2 um), the feedback
ratio (Rf two units and then five in parallel, Rf/Rin = 2.2), Cf (5 um
square) and the cmfb's sense bypass (3 um square, about 15 fF). The sections
below describe the cuts before it, with the sizes of their time, and the
loop gain section's row is now met.

## How it works

The input pair (M1P, M1N, 66 um at L = 0.2 um) runs at about 0.7 mA per side
from a 32-unit tail. Its drains fold into PMOS sources of 1.0 mA per side
(MTP, MTN), and the signal current goes up through wide PMOS cascodes into the
outputs. NMOS cascodes and sinks close each output branch, which carries about
0.23 mA at tt. The sinks' gates (CMC) belong to the common-mode loop.

All bias comes from the 50 uA into IBIAS through the diode MB0. Two replica
stacks set the cascode gates:

- MRP1 is a folding source at 1.1 times the diode width, so it sits at the
  edge of saturation, and MRP2 is a cascode at about twice the cascode current
  density. The folding nodes then sit 0.20 to 0.21 V below VDD at every
  corner. This split of the 0.48 V between VDD and the output common mode is
  the main trade in the design (see below).
- MRN1 and MRN2 do the same for the NMOS cascodes, which leaves the sinks
  0.18 V (ss_cold) to 0.40 V (ff_hot).

The lift sources MLP and MLN push 67 uA into each summing node. Through
Rin || Rf that raises the pair's gates to about 0.79 V, which keeps the tail
at 0.21 V or more at ss_cold. The gate clamp is four 10 um sg13_hv devices
wired as diodes from each summing node to VDD and VSS.

The feedback network uses one rppd unit (1 um by 15 um, 3.95 kohm at tt).
Rin is one unit and Rf is two units in series with four in parallel, so
Rf/Rin = 2.25. The ratio is above 2 because the line inductor's 1.57 ohm and
the finite loop gain both take gain away (design review, findings D1 and D3).
The 2.25 ratio centres the 20 MHz gain at 2.01 at tt. Cf (cap_cmim, 4.5 um by
4.5 um) sits across each Rf.

### Common-mode loop

The cmfb has two paths into CMC:

| Path | Devices | Role |
|---|---|---|
| fast | MA, MB pair at 40 uA each, PA diode, PC mirror at 0.6 of PA | sets the loop above a few MHz, crossover 42 to 67 MHz over the corners |
| servo | MSA, MSB pair at 5 uA each, PSD and PSM mirror, 2 pF integrator CH, trim source PTR | removes the DC error |

The sense resistors are 163 kohm rhigh with about 6 fF across each (see
"Sense bypass capacitors" below). The servo's unity gain is near 5 MHz, far
below the fast loop's crossover, so the common-mode phase margin is set by
the fast path alone.

## Results at the corners (schematic)

This table was run before the gate clamp (gate-clamp.md) and the cmfb
servo (cmfb-servo.md) were changed. The README holds the current figures.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bw_mhz | 390 | 362 | 317 | 467 | 409 | at least 300 |
| pm_dm_deg | 63.7 | 64.4 | 67.5 | 60.8 | 64.1 | at least 55 |
| pm_cm_deg | 98.0 | 98.2 | 99.2 | 97.2 | 99.3 | at least 55 |
| loop_gain_db | 24.6 | 25.1 | 22.8 | 25.3 | 22.9 | project row, at least 26 |
| hd3_dbc | -67.7 | -60.0 | -52.0 | -61.5 | -57.2 | at most -50 |
| out_vppd | 0.678 | 0.710 | 0.697 | 0.646 | 0.635 | at least 0.6 |
| gain | 2.014 | 2.026 | 1.976 | 2.018 | 1.972 | 1.96 to 2.04 at tt, 1.9 to 2.1 |
| power_mw | 2.80 | 2.24 | 2.36 | 3.30 | 3.42 | at most 7 at tt |
| ocm_error_mv | 5.7 | 5.3 | 7.6 | 4.5 | 5.9 | at most 20 |

The operating-point figures at tt are ocm_v = 0.594 V, i_pair_ua = 712 and
i_out_ua = 230. Over the corners they span 0.592 to 0.596 V, 654 to 769 uA and
180 to 279 uA. With 30 mismatch samples at tt, out_offset_mv has a sigma of
10 mV (3 sigma about 31 mV), and i_pair_ua and i_out_ua have sigmas of 27 and
25 uA.

We also ran ac, stability and sine once at crossings outside the five corners.
All specification rows held:

| Crossing | bw_mhz | pm_dm_deg | hd3_dbc | out_vppd | gain |
|---|---|---|---|---|---|
| ff devices, 85 C, 1.08 V | 390 | 64.2 | -54.7 | 0.610 | 1.954 |
| ss devices, -20 C, 1.32 V | 378 | 64.8 | -73.3 | 0.696 | 2.049 |
| ff devices, wcs passives, -20 C, 1.32 V | 384 | 64.0 | -59.8 | 0.696 | 2.048 |
| ff devices, wcs passives, 85 C, 1.32 V | 340 | 66.4 | -56.2 | 0.685 | 2.006 |
| ss devices, bcs passives, 85 C, 1.08 V | 380 | 65.6 | -55.7 | 0.606 | 1.942 |
| ss devices, bcs passives, -20 C, 1.08 V | 437 | 61.8 | -63.9 | 0.619 | 1.994 |

All six crossings were run with the source amplitude at 0.16 V, before it
was raised to 0.165 V for margin on out_vppd. The input pair at a quarter of
its width drops bw_mhz to 252 at tt and 193 at ss_hot.

## Problems met

**Folding sources in triode.** In the first cut the PMOS folding sources had
0.17 V across them at tt and took only 0.86 mA of their 1.1 mA. Their
conductance (1.4 mS) took half the pair's signal current away from the
cascodes. That halved the loop's crossover and gave a loop gain of 20 dB. We
made them longer and wider (300 um at L = 0.3 um) and set the folding node
with the replica stack. The gds dropped to about 0.45 mS and the loop gain
rose to 24 dB at tt.

**Common-mode error.** With only the diode-loaded fast path, the output common
mode sat 27 to 30 mV off VOCM. The sinks need a current that is the difference
of two large currents (folding source minus pair), and it moves by about 20 %
over the corners. Moving that much current took a 30 mV imbalance in the
error pair. A starved diode load only moved the problem into the balance of
its own currents. The servo integrator took the error below 8 mV at every
corner and through start-up, and below 1 mV after the changes in
cmfb-servo.md.

**HD3 at ss_hot.** At 1.08 V and 85 C, HD3 was -46 dBc. The PMOS cascodes had
only 0.05 to 0.1 V across them at the positive output peak, and each output
carried a -25 dBc second harmonic. Widening the cascodes alone did not help.
Raising the folding node did: MRP2 went from 2.5 um to 12 um, which lifted
the folding node by 55 to 70 mV. HD3 at ss_hot is now -52 dBc and bw_mhz drops
by only 2 MHz. The cost is the folding sources' gds, back up to 0.66 to
0.85 mS. MRP2 of 16 um gives -54.7 dBc, but it costs about 8 MHz of
bandwidth at ss_hot.

## Low-frequency loop gain (project row, at least 26 dB): unmet before the boosters

The loop gain is T0 = gm1 x eta x (Ro || (Rf + Rin) || Rsense) x beta. Here
eta is the share of the pair's signal current that reaches the cascode
(about 0.7), and beta is 1/3.25. The PMOS side limits Ro. The folding node
sees the folding source and the pair in parallel, about 0.9 kohm at ss_hot,
and the cascode multiplies this by only about 30. So Ro is 17 to 25 kohm
against the 12.4 kohm feedback load. At 1.1 mA with 0.2 to 0.25 V across it,
the sg13_lv PMOS keeps a gds of about 0.6 mS or more, even at 600 um and
L = 0.5 um.

| Attempt | Change | loop_gain_db at ss_hot | Other effect |
|---|---|---|---|
| 1 | folding sources 300 um at L = 0.3 um on a replica bias, cascodes 120 um | 22.2 | tt 24.1 |
| 2 | NMOS cascodes at L = 0.3 um, input pair 66 um | 22.8 | kept, pm_dm 60.8 at ff_cold |
| 3 | input pair 72 um | 23.1 | pm_dm 59.2 at ff_cold, not kept |
| 4 | folding sources 400 um at L = 0.4 um | 22.9 | pm_dm 59.3 at ff_cold, not kept |

On the schematic, the design as it stood after these four attempts read
22.8 dB at ss_hot (25.3 dB at ff_cold). Attempt 5 is on the extracted
layout below, and the row's present figure stands in signoff/pending. The stability bench also prints loop_gain_20m_db, the loop gain at
the test frequency: 20.4 dB at ss_hot and 22.2 dB at tt. The gain rows hold
because the unit ratio is centred for this loop gain. A fast gain-boosting
amplifier on each PMOS cascode would meet the row. A slow booster would show
26 dB at DC but leave a step in the frequency response and a slow settling
tail, so we did not use one.

## Open items

- The gate clamp devices were minimum size (0.3 um) in this cut and failed
  the tlp bench in ND. gate-clamp.md has the fix (10 um devices) and its
  cost. The corner table above was run before that change.
- The operating-point figures come from device parameters
  (@n.xdut.xamp.xota.xm1p.nsg13_lv_nmos[ids] and the cascode MCPN). They need
  the schematic device names, so they will not read an extracted ota.
- Most of the output offset comes from the lift sources and the tail mirror.
  Longer lift devices would reduce it.

## Second cut: bias range, HD3 and the drawn layout

The amplifier's bias comes from a chip-level generator, so every row must
also hold with IBIAS 10 % off its 50 uA. The project rows bandwidth_ibias,
hd3_ibias, hd3_swing_ibias and gain_ibias run the ac and sine benches with
IBIAS at 45 and 55 uA at every corner (signoff's `at` on the benches'
`ibias` parameter).

On the first-cut sizes HD3 at ss_hot was -50.9 dBc at 50 uA and -49.5 dBc at
55 uA (`signoff sim ... sine --corner ss_hot --at ibias=45u,50u,55u`,
schematic), so the upper end of the bias range failed the hd3 row. More bias
current squeezes the PMOS cascodes, which only have 0.1 V or so at the
positive output peak at 1.08 V. We ran about a dozen sizings of the tail,
the folding sources and the cascode replica MRP2 on the schematic (ac at
ss_hot with 45 uA, sine at ss_hot with 50 and 55 uA, stability at ff_cold).
Widening MRP2 raises the folding node and gives the cascodes room, but the
folding sources then lose headroom and bandwidth. Lowering the output branch
current helps HD3 most but costs bandwidth and phase margin. The kept
sizing is a tail of 34 units (MT 85 um), MRP2 at 16 um in four fingers and,
after the layout (below), folding sources of 330 um. No gain boosting was
added, so the architecture is unchanged and needed no new review.

The extracted layout cost 4 degrees of pm_dm at ff_cold (58.4 on the
schematic, 54.3 extracted with the first drawn sizes, against 55). The
extracted ota alone carries 26 fF of wiring on each summing node and 29 fF
on each output, and the core's routes add 5 and 24 fF more. The attempts on
the extracted layout, each run with `signoff sim signoff/subin.toml` on
stability at ff_cold, ac at ss_hot and sine at ss_hot with 55 uA:

| Attempt | Change | pm_dm ff_cold | bw ss_hot, 50 / 45 uA | hd3 ss_hot, 55 uA | Kept |
|---|---|---|---|---|---|
| 1 | first drawn sizes | 54.3 | 305.5 / 297.0 | -51.9 | no |
| 2 | Cf 4.8 um in place of 4.5 um | 57.3 | 292.5 / 284.7 | not run | no |
| 3 | folding sources 330 um (1.1 mA) | 56.9 | 306.4 / 297.8 | -50.5 | yes |

Cf trades the phase margin straight against the bandwidth, so it cannot
close both. More folding current moves the folding-node pole up through the
cascodes' gm, which buys the phase margin without losing bandwidth, at the
cost of HD3 at the top of the bias range. The bandwidth with IBIAS 10 % low
at ss_hot stayed 2 MHz short after these three attempts, and was met only
by the smaller sense bypass capacitors of the third cut below. The loop
gain's attempt 5 is these sizes, and the row stays under the project's
26 dB (its figure is in signoff/pending).

## Output offset

The offset is 34 mV at 3 sigma (30 samples at tt). We found its sources by
putting a 1 mV source in series with one gate of each matched pair in an
operating-point run (schematic, tt) and scaling the output change by the
kit's Pelgrom coefficients (3.9 mV um for sg13_lv_nmos, 2.2 mV um for
sg13_lv_pmos):

| Pair | Sensitivity, mV out per mV | sigma Vth, mV | Share of the output sigma, mV |
|---|---|---|---|
| lift MLP/MLN | 6.0 | 0.90 | 7.6 |
| input pair M1P/M1N | 3.2 | 1.07 | 4.9 |
| sinks MSP/MSN | 0.96 | 1.84 | 2.5 |
| folding sources MTP/MTN | 3.6 | 0.23 | 1.2 |
| cascodes, cmfb pairs | under 0.4 | | under 0.2 |

The kit also gives every device a length error of 2 nm, which adds the
most to the short devices (the pair at 0.2 um and the lift at 0.3 um). The
lift's current error goes straight through Rf, so longer lift devices are
the way to cut the offset: 40 um at L = 0.6 um halves its share on paper,
and lowered the sigma from 10.1 to 8.2 mV in one 30-sample run. It adds
drain and overlap capacitance on the summing nodes, which cost about 2
degrees of pm_dm at ff_cold on the schematic. The extracted layout has no
such margin, so the lift is unchanged. The offset is a reported row with
no limit, so this is an improvement for a later revision and not an open
item.

## Third cut: margins over the bias range, core coupling and the sense bypass

### Phase margins over the bias range

The stability bench now takes IBIAS from the `ibias` parameter as the ac and
sine benches do, and the project rows pm_dm_ibias and pm_cm_ibias hold both
phase margins with IBIAS at 45 and 55 uA at every corner. The loop_gain row
is still run at 50 uA only. The table at the end of this section has the
figures at all three bias points.

### Core coupling in the stability bench

The stability bench builds the amplifier from its extracted leaves, so the
core's own wiring between the leaves has to be added to the deck. It used to
be lumped to ground (5 fF on each summing node, 24 fF on each output). Now
each capacitance between two of the summing, folding and output nets is
placed between those nets, and only the rest of each net's wiring goes to
ground. Each value is the extracted subin_core's capacitance for the net or
pair less that of the ota, feedback and cmfb leaves for the same net or pair
(`signoff extract`, the cmfb with its 2 um sense bypass). The extraction is
the same at every corner, and Magic writes it as plain capacitors that the
kit's cap corner does not scale, so the deck uses plain capacitors and one
set serves every corner.

| Pair | fF | Differential loop |
|---|---|---|
| SUMP to OUTN, SUMN to OUTP | 0.996, 0.460 | negative feedback, across Rf |
| SUMP to OUTP, SUMN to OUTN | 0.006, 0.007 | positive feedback |
| FP to OUTN, FN to OUTP | 0.653, 0.152 | positive feedback, around the cascode |
| FP to OUTP, FN to OUTN | 0.088, 0.129 | negative feedback |
| SUMP to FP, SUMN to FN | 0.068, 0.222 | negative feedback, across the pair |
| SUMP to FN, SUMN to FP | 0.026, 0.149 | positive feedback |
| SUMP to SUMN, OUTP to OUTN | 0.356, 0.265 | none, load only |
| FP to FN | 0.000 | none |

The rest to ground is 3.71 and 3.24 fF on SUMP and SUMN and 20.41 and
22.01 fF on OUTP and OUTN. The folding nodes get no load to ground, since the
core adds only the couplings above there. FP and FN are no ports of the ota,
so the deck reaches them by ngspice's flattened names xota.fp and xota.fn.
tests/test_flat_node.py runs a small deck in which a resistor and a
capacitor on such a name load the node inside the instance, and in the
stability deck itself 0.3 pF on xota.fp and xota.fn took pm_dm at ff_cold
from 57.3 to 53.5 degrees.

The coupling is negative feedback on balance. Moving the same capacitances to
ground on both of their nets gives 0.47 degrees less pm_dm at ff_cold with
50 and 55 uA (ngspice by hand on the decks of the runs in the table below).
With the couplings in place and the cmfb as it was, pm_dm at ff_cold read
57.9, 57.3 and 56.9 degrees with 45, 50 and 55 uA, against 56.9 degrees at
50 uA with the lumped loads.

### Peaking of the ac bench against pm_dm

The ac bench simulates the whole extracted core, so any coupling that the
stability deck missed would show in its closed-loop peaking. The peaking is
the largest gain_db of ac_curve.txt less its value at 1 MHz. We compare it
with the peaking of a two-pole loop that has the same phase margin:

| IBIAS, ff_cold | pm_dm, deg | Peaking, dB | Two-pole loop, dB |
|---|---|---|---|
| 45 uA | 57.26 | 0.734 | 0.554 |
| 50 uA | 56.76 | 0.767 | 0.610 |
| 55 uA | 56.36 | 0.795 | 0.656 |

The bench peaks 0.14 to 0.18 dB more than the two-pole loop at ff_cold, and
0.11 to 0.31 dB more at the other corners, where the margins are larger. The
pads, the line and the Rf Cf zero shape the gain from the pads as well, so
the peaking is no exact reading of the margin. It follows pm_dm over the bias
range, and its excess at ff_cold is no larger than elsewhere, which is what
we would expect if the stability deck holds all the coupling that matters.
Two degrees of margin hidden in the core would add about 0.2 dB.

### Sense bypass capacitors

CSP and CSN sit across the sense resistors and give the common-mode loop a
zero against the pole of the sense node. For a differential signal the
sense node is a null, so each output carries them as load. At 6 um (about
55 fF each) they were 8 % of each output's capacitance and held pm_cm near
100 degrees, far more than the loop needs. We changed their size in the
extracted netlists of the stability runs with the couplings in place and of
the ac runs before the change, and ran those decks by hand:

| CSP, CSN | pm_cm, worst of 15 | pm_dm, ff_cold, 55 uA | bw_mhz, ss_hot, 45 uA |
|---|---|---|---|
| none | 57.5, ff_cold, 55 uA | 56.30 | 313.1 |
| 2 um | 71.7, ff_cold, 55 uA | 56.37 | 311.1 |
| 3 um | 82.7, ff_hot, 55 uA | 56.45 | 308.8 |
| 6 um, as drawn before | 100.0, ff_cold, 55 uA | 56.91 | 297.3 |

Without the capacitors pm_cm keeps only 2.5 degrees over its limit, so they
stay, at 2 um, the smallest unit that the kit's generator draws (about 6 fF).
They keep their centres in the cmfb layout, so the cell's outline and ports
are unchanged. The output load costs some pm_dm as well as bandwidth, so
pm_dm moves down by about half a degree with it.

### Results

From `signoff sim signoff/subin.toml` of the stability and ac benches at
commit da74000 with `--at ibias=45u,50u,55u`, the extracted leaves (stability)
and the extracted core (ac). Peaking as above.

| Corner | IBIAS, uA | pm_dm, deg | pm_cm, deg | loop_gain_db | bw_mhz | Peaking, dB |
|---|---|---|---|---|---|---|
| tt | 45 | 60.20 | 74.50 | 23.84 | 378.6 | 0.464 |
| tt | 50 | 59.79 | 74.12 | 24.14 | 390.3 | 0.484 |
| tt | 55 | 59.52 | 73.85 | 24.37 | 401.0 | 0.496 |
| ss_cold | 45 | 60.58 | 77.75 | 24.55 | 361.3 | 0.357 |
| ss_cold | 50 | 60.56 | 77.86 | 24.71 | 370.8 | 0.347 |
| ss_cold | 55 | 60.65 | 77.96 | 24.81 | 379.0 | 0.333 |
| ss_hot | 45 | 64.16 | 78.31 | 22.00 | 311.3 | 0.219 |
| ss_hot | 50 | 64.09 | 78.17 | 22.10 | 320.1 | 0.217 |
| ss_hot | 55 | 64.23 | 78.09 | 22.11 | 327.1 | 0.205 |
| ff_cold | 45 | 57.26 | 71.88 | 24.68 | 449.4 | 0.734 |
| ff_cold | 50 | 56.76 | 71.48 | 25.06 | 463.3 | 0.767 |
| ff_cold | 55 | 56.36 | 71.14 | 25.37 | 476.1 | 0.795 |
| ff_hot | 45 | 61.37 | 74.83 | 21.98 | 385.8 | 0.479 |
| ff_hot | 50 | 60.60 | 73.93 | 22.40 | 399.5 | 0.527 |
| ff_hot | 55 | 59.98 | 73.18 | 22.74 | 411.8 | 0.565 |

bandwidth_ibias is met at every corner, with 311.3 MHz at ss_hot with 45 uA
as its worst. The thinnest margin is now pm_dm at ff_cold with 55 uA (1.4
degrees). The loop gain with 45 uA at ff_hot (21.98 dB) is lower than the
loop_gain row's worst at 50 uA. S11 at ss_hot reads -17.55 dB, as in the last CI run.
