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
| feedback | Rf two units and then five in parallel, Rf/Rin = 2.2 (was 2.25) | the loop gain rose by about 4 dB, and the 20 MHz gain at tt went to 2.07 with the old ratio |
| feedback | Cf 5.25 um square (was 4.5 um) | re-centred for the boosted crossover |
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

The lower bound is three times the boosted loop's crossover and the upper
bound a booster loop that still crosses below the folding node's pole with
60 degrees. On the schematic the two do not overlap:

| Tail | Booster unity gain, alone with its load, GHz | Boosted crossover, MHz | Booster loop margin, ss_cold |
|---|---|---|---|
| 4 um | 0.63 to 0.79 | 322 to 456 | 62.5 |
| 6 um (kept) | 0.77 to 1.03 | 334 to 484 | 62.7 |
| 8 um | 0.95 to 1.26 | 366 to 505 | 59.6 |

A faster booster loses its own margin first, so the booster runs at about
two times the boosted crossover. The main loop's margin, the bandwidth and
the closed-loop peaking are rows, so the doublet's effect on them is judged
there directly.
