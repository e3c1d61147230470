# Boosted PMOS cascodes

Each PMOS cascode of the ota (MCPP, MCPN) has its gate driven by a booster
that holds the cascode's source, the folding node FP or FN, at a reference
REF. The booster is a leaf of its own (xschem/booster.sch), one per side:

    XOTA SUMP SUMN OUTP OUTN CMC IBIAS FP FN GP GN REF VDD VSS ota
    XBP FP REF GP IBIAS VDD VSS booster
    XBN FN REF GN IBIAS VDD VSS booster

The booster is a small folded cascode. Its NMOS pair compares the folding
node (IN, on the output side of the pair) with REF (on the mirror side), so
the output falls when the folding node rises. PMOS folding sources feed PMOS
cascodes down to an NMOS mirror, which leaves the output free from about
0.2 V to VDD less 0.3 V; the cascode gates sit at 0.33 to 0.75 V over the
corners. The booster takes its tail and its PMOS bias diode from the ota's
NMOS bias diode (net IBIAS), so it needs no bias port of its own.

REF is the ota's replica node (MRP1 at 1.1 times the width of its 50 uA,
so at the folding source's saturation edge). A 0.5 pF cap_cmim (XCREF) holds
it to VDD: in common mode the two boosters' reference-side gates drive REF
through their gate capacitance, and without it the boosters' common-mode
loop kept only 45 to 55 degrees.

## Changes around the booster

| Block | Change | Reason |
|---|---|---|
| ota | PMOS cascodes 100 um at L = 0.13 um (were 120 um at 0.3 um) | the gate is the booster's load, about 0.17 pF at 120 um and L = 0.15 um (most of it overlap and fringe, so a shorter gate alone barely helps) |
| ota | PMOS current sources at L = 0.2 um, widths times 2/3 | less drain capacitance on the folding nodes, whose pole bounds the booster loop |
| ota | sinks 12 um (were 15 um) | the sinks now need a lower CMC, which moved the cmfb servo and left the output common mode 8 mV low at ss_hot |
| ota | FP, FN, GP, GN and REF are ports, XCREF from REF to VDD | the boosters sit outside the ota, so the stability bench can probe their loops |
| feedback | Rf two units and then five in parallel, Rf/Rin = 2.2 (was 2.25) | the loop gain rose by about 4 dB, and the 20 MHz gain at tt went to 2.07 with the old ratio. The feedback_ratio row of signoff/feedback.toml keeps its 1 % window, now about 2.2 |
| feedback | Cf 5 um square (was 4.5 um) | re-centred for the boosted crossover |
| cmfb | CSP, CSN 3 um square (were 2 um) | the boosted outputs raise the common-mode loop's crossover; pm_cm fell to 56 degrees at ff_cold with 2 um |

## Sizing on the schematic

The booster and the ota were sized with hand ngspice decks: the stability
bench with a Tian probe at each booster output (as benches/stability.sp now
has), the ac bench and the sine bench, built from the schematic netlists at
commit c507f7a with the ota and the booster edited as SPICE. Figures are the
worst of the five corners at 50 uA unless the row says otherwise.

| Step | Change | Booster loop margin, DM | pm_dm | Booster current, tt |
|---|---|---|---|---|
| 1 | booster's PMOS sources on the ota's VBP, pair 20 um at 0.15 um | 26 to 37 | 37 to 46 | |
| 2 | booster biased from IBIAS through its own 10 uA/um PMOS diode | 42 to 49 | 50 to 53 | |
| 3 | ota cascodes 60 um at 0.13 um, lighter booster load | 33 to 42 | 53 to 57 | |
| 4 | ota current sources at L = 0.2 um | 37 to 46 | 56 to 59 | |
| 5 | booster cascodes and sources for more cascode current, pair 6 um, mirror 2 um at 0.15 um | 53 to 62 | 58 to 63 | |
| 6 | REF held by 1 pF | DM unchanged, CM 79 to 82 (from 48 to 59) | | |
| 7 | coordinate search over the booster's tail, source ratio, pair, cascode and mirror, and the ota's cascode | 61.1 to 66.8 | 58.6 to 61.4 | 0.87 mA |
| 8 | tail 6 um, sources 18 um, pair 8 um, cascodes 12 um, mirror 1.5 um at 0.2 um, ota cascodes 100 um | 62.1 to 66.1 | 64.1 to 65.5 with Cf 5.25 um | 0.65 mA |
| 10 | ota folding sources 230 um (from 220 um), sinks 13.2 um | 65.0 to 67.9 | 65.9 to 67.2 with Cf 5.25 um | 0.65 mA |

Step 9 was the first drawn cut (the leaves extracted, the feedback and
cmfb still at Cf 4.5 um and 2 um, `signoff sim` of the stability bench at tt
and ss_cold at 45, 50 and 55 uA): the booster loop kept 58.1 to 60.7
degrees, under the 60 of its row, and pm_dm 53.5 to 55.0 degrees. The
extraction cost about 3.5 degrees of booster margin. Of the plan's levers,
a shorter PMOS cascode was already taken (0.13 um); more output-branch
current raises the cascode's gm and so the folding node's pole, and 10 um
more folding source per side (0.1 mA, 0.2 mW) gave 3 to 4 degrees on the
schematic (step 10), at a cost of 0.3 dB of loop gain. 20 um more gave 5
degrees but left the loop gain at 26.0 dB at ff_hot. The sinks follow so
that the cmfb's servo keeps its operating point. With Cf at 5 um, not 5.25 um, for
the bandwidth, this is the design that CI signs off.

Step 7 met the margin only with 0.87 mA for the two boosters, over the
plan's 0.8 mA. The booster's pair gm, its output pole and the folding node's
pole leave a narrow range of tail currents, and the margin falls on both
sides of it (tail 4, 5, 6 and 8 um gave 62.5, 62.5, 62.7 and 59.6 degrees
at ss_cold).

The mirror's length trades the booster's gain against its speed. A finite
gain leaves the folding node off REF by the output's distance from the
mirror's balance point, divided by the gain:

| Mirror | FP less REF, ss_hot | Booster loop margin, ss_cold |
|---|---|---|
| 1 um at 0.15 um | 33 mV | 62.7 |
| 1.5 um at 0.2 um (kept) | 21 mV | 61.8 |
| 2 um at 0.3 um | 15 mV | 60.2 |

The offset moves the folding node toward VDD at the slow corners, which
takes room from the folding source (the failure of the review's G2), so it
is held by the project row ac_fold.

## The plan's window for the booster's unity-gain frequency

The lower bound is three times the boosted loop's crossover, the upper
bound a booster loop that still crosses below the folding node's pole with
60 degrees. On the schematic the two did not overlap:

| Tail | Booster unity gain, alone with its load, GHz | Boosted crossover, MHz | Booster loop margin, ss_cold |
|---|---|---|---|
| 4 um | 0.63 to 0.79 | 322 to 456 | 62.5 |
| 6 um (kept) | 0.77 to 1.03 | 334 to 484 | 62.7 |
| 8 um | 0.95 to 1.26 | 366 to 505 | 59.6 |

A faster booster lost its own margin first, so the 6 um tail was kept. On
the extracted design the boosted crossover is lower, and the bounds nearly
meet:

| Corner | Boosted crossover, MHz | Three times it, GHz | Booster unity gain, GHz | Booster loop crossover, MHz | Folding node's pole, GHz | Booster loop margin, deg |
|---|---|---|---|---|---|---|
| tt | 365.0 | 1.10 | 1.12 | 554 | 2.18 | 62.9 |
| ss_cold | 366.7 | 1.10 | 1.03 | 525 | 1.85 | 62.1 |
| ss_hot | 303.1 | 0.91 | 0.91 | 415 | 1.70 | 63.4 |
| ff_cold | 412.7 | 1.24 | 1.28 | 668 | 2.74 | 63.7 |
| ff_hot | 355.3 | 1.07 | 1.14 | 559 | 2.44 | 65.1 |

The crossovers and margins are the stability bench's (CI run of 29c61f7, 50 uA). The
booster's unity gain is from benches/booster.sp on the extracted booster
driving a schematic cascode of the ota's size (signoff/booster.toml at tt,
ss_hot and ff_cold, and hand copies of its decks at ss_cold and ff_hot);
the core adds 0.4 fF to each gate. The folding node's pole was read by hand
on copies of the stability bench's decks with the gate, summing and output
nets held at AC ground by 1 F each: the frequency at which the folding
node's impedance falls 3 dB below its low-frequency value. The lower bound
is missed by 7 % at ss_cold. The doublet's effect is judged by the rows:
pm_dm keeps 3.9 degrees and the closed-loop gain peaks 0.15 dB at most.

## Current share and output resistance

| Corner | Share of the folding node's current reaching the output, 1 MHz | Output resistance of the ota, kohm | NMOS side, kohm | PMOS side, kohm |
|---|---|---|---|---|
| tt | 0.981 | 46.4 | 93.8 | 91.9 |
| ss_cold | 0.977 | 43.9 | 80.5 | 96.3 |
| ss_hot | 0.957 | 38.9 | 84.2 | 72.3 |
| ff_cold | 0.988 | 48.0 | 97.4 | 94.8 |
| ff_hot | 0.979 | 32.6 | 60.4 | 70.7 |

The share is read on the same hand decks with the boosters working: 1 A of
AC current into FP, the current out of OUTN into its AC ground. The ota's
output resistance is the model bench's r_out_kohm (CI run of 29c61f7), fitted to the
extracted ota with its boosters. The NMOS side is (gm + gmb) ro_cn ro_sink
+ ro_cn + ro_sink of the NMOS cascode and sink from their operating points
on the schematic (the extraction adds only capacitance, so the operating
points are the same), and the PMOS side, with the cmfb's sense resistor, is the rest. The plan's budget
(G3) was a share of 0.95 with 60 kohm, or 0.9 with 90 kohm, at ss_hot; the
share reaches 0.96 and the loop gain its 26 dB at every corner (26.1 dB at
ff_hot, where the NMOS side is lowest).

## Results

The rows that the boosters serve, from CI run of 29c61f7 (extracted):

| Row | Limit | Worst, where | Before the boosters (CI run of 514c991) |
|---|---|---|---|
| loop_gain | ≥ 26 dB | 26.1, ff_hot | 22.1, ss_hot |
| pm_dm, pm_dm_ibias | ≥ 55 deg | 58.9, ff_cold at 55 uA | 56.4, ff_cold at 55 uA |
| pm_cm, pm_cm_ibias | ≥ 55 deg | 71.0, ff_cold at 45 uA | 71.1 |
| bandwidth, bandwidth_ibias | ≥ 300 MHz | 363.8, ss_hot at 45 uA | 311.3, ss_hot at 45 uA |
| hd3, hd3_ibias | ≤ -50 dBc | -60.6, ff_hot at 45 uA | -51.0, ss_hot at 55 uA |
| booster_pm_dm and _ibias | ≥ 60 deg | 61.4, ss_cold at 45 uA | |
| booster_pm_cm and _ibias | ≥ 60 deg | 82.6, ff_cold at 45 uA | |
| peaking, peaking_ibias | ≤ 1 dB | 0.15, ff_hot at 55 uA | |
| ac_fold | ≤ 40 mV | 22.3, ss_hot | |
| power | ≤ 7 mW | 3.74, tt | 2.97 |

HD3 at ss_hot is now -69.1 dBc (-68.8 at 55 uA), against the plan's aim of
-55, and the worst corner has moved to ff_hot. The least voltage across a
PMOS cascode at the positive peak is lower than before (0.117 V at ss_cold
against 0.134 V): the cascode is shorter, and its booster holds the folding
node while the cascode runs close to the edge of saturation. The two
boosters draw 0.65 mA at tt (booster_ua of signoff/booster.toml, 327 uA
each, extracted), inside the plan's 0.8 mA. The offset's 3 sigma figures rose
from -27.3 and +28.6 mV to -36.4 and +45.9 mV; each booster's input
offset reaches the output, and the samples are new draws.

## Failures on the way

| Failure | Cause | Fix |
|---|---|---|
| booster's folded-cascode branch starved (4 uA) in the first sizing | its PMOS sources ran from the ota's VBP at the saturation edge and gave less than the pair's tail | the booster's own PMOS diode from IBIAS, and sources 2.5 times the pair's current |
| boosters' common-mode loop at 45 to 55 degrees | REF, shared by both boosters, moved with their reference-side gates | 0.5 pF from REF to VDD |
| folding node up to 33 mV above REF at the slow corners | finite booster gain with the output far from the mirror's balance | mirror at 0.2 um, and the row ac_fold |
| output common mode 8 mV low at ss_hot | the boosted outputs needed less sink current, which moved the cmfb's servo | sinks 13.2 um |
| pm_cm 56 degrees at ff_cold | the boosted outputs raised the common-mode loop's crossover | sense bypass 3 um |
| booster loop 58.1 degrees on the first extracted cut | the folding node's pole with extracted wiring | more output-branch current (step 10) |
| the planted fault's crossed leads failed DRC (Metal4 notch of 0.2 um) | two pads of the same net 0.2 um apart | one Metal4 jog for REF, FP under it on Metal3 |
