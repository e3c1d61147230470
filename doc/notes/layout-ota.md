# Layout of the ota

The ota is drawn by layout/ota.tcl as one column of guard-ringed rows, NMOS at the bottom and PMOS at the top, 36.6 um wide and 78.0 um tall with its NWell margin (the ota.area_um2 figure of signoff/ota.toml is 2,917.9 um2, bounding box -0.4, -0.8 to 37.0, 77.2). Every device size sits once in the table at the top of the script (total width, length, fingers, as in the schematic), and the finger width is the total over the fingers. A size change is therefore one line in the script and one in xschem/ota.sch.

## Rows

Each row is a line of generator instances (units) inside its own 0.36 um tap ring. Rings of one stack share their edges, so all NMOS rings are one VSS ring structure and all PMOS rings one VDD structure in a common NWell. The two stacks are 2 um apart.

| Row (bottom to top) | Units | Matching |
|---|---|---|
| clampn | DNP, DNN (sg13_hv_nmos, gates on the ring) | mirrored |
| nbias | MB0, MB1, MB2, MRN2, MRN1 | |
| tail | MT, one diffusion of 34 fingers | |
| pair | M1P, M1N in units of two fingers, ABBA ABBA ABBA, a two-finger dummy at each end | common-centroid |
| sink | MSP, MSN | mirrored |
| ncas | MCNP, MCNN | mirrored |
| clampp | DPP, DPN (sg13_hv_pmos, gates on the ring) | mirrored |
| pbias | MLP, MPB0, MPB1, MRP1, MRP2, MLN | lift devices at the two ends |
| pcas | MCPP, MCPN, one diffusion of 20 fingers each at L = 0.13 um, gates from GP and GN | mirrored |
| fold0, fold1 | MTP and MTN at L = 0.2 um, one diffusion of 40 fingers per row, a two-finger dummy unit at each end | common-centroid |

The folding sources share VDD and VBP, so each row is one diffusion in which every drain stripe is the shared drain of a two-finger unit. The 40 units run ABBA over the two rows, and every row holds ten units of each device. The rows together are then common-centroid in both directions. The input pair cannot share a diffusion across A and B units with the kit's poly contacts at L = 0.2 um (neighbouring contact pads would be 0.15 um apart), so its units are separate instances with their gate bars joined on Metal2: SUMP on the lower bar, SUMN on the upper bar.

Inside a row, every source/drain net has a Metal2 rail over the diffusion, with Via1 on the stripes of that net. Nets whose spans do not overlap share a band. The body net (VSS or VDD) always has a band of its own, runs the full width and is tied to the ring at both ends. Gate rails sit on the generator's poly bars.

## Dummies

A dummy has its gate, source and drain shorted to its ring by Metal1 (all on VSS in the pair, all on VDD in the fold rows). signoff's LVS drops shorted dummies, so the schematic does not show them. The pair has 4 dummy fingers and the fold rows 8.

## Routing

Each net between rows has a Metal3 spine. A spine drops onto the rails of its net that it crosses with Via2. A rail that the spine does not cross is tapped by a Via2 and Via3 stack and a Metal4 line at the rail's height (or at a free height reached by a short Metal3 stub). FP and FN (1 um spines at x = 11.0 and 25.6) and OUTN and OUTP (0.8 um at 14.7 and 21.9) are mirrored about the centre line, and five 1 um straps join TAIL between the tail and the pair. SUMP and SUMN run on spines at x = 4.9 and 31.7 to the pair's gate rails, the lift devices and both clamps. VBP, VCP, VCN and IBIAS run up the left side. When the pair is narrower than its spines (the planted fault), its rails are lengthened in Metal2 to reach them.

Extracted capacitance on the nets that the level above cares about (tt, Magic "c", coupling included):

| Net | C (fF) |
|---|---|
| SUMP, SUMN | 26.1, 23.8 |
| OUTP, OUTN | 28.5, 29.2 |
| FP, FN | 112, 102 |
| TAIL | 47 |

The whole cell has 462 fF of wiring capacitance (figure ota.wiring_fF).

## Ports

All signal ports end on Metal4 at the cell's edges, 0.6 um wide, labelled on the last 1 um. The supplies are straps of Metal1 to Metal4 along the top and bottom edges, 1.16 um tall and 36.6 um long, with via arrays to the ring below.

| Port | Edge | Label at (um) | Layer |
|---|---|---|---|
| SUMP | left | (0.5, 18.8) | Metal4 |
| SUMN | right | (36.1, 25.06) | Metal4 |
| OUTP | right | (36.1, 38.36) | Metal4 |
| OUTN | right | (36.1, 37.36) | Metal4 |
| CMC | left | (0.5, 26.3) | Metal4 |
| IBIAS | left | (0.5, 8.7) | Metal4 |
| VDD | top, y 82.36 to 83.52 | (18.3, 82.94) | Metal4 (Metal1 to Metal4) |
| VSS | bottom, y -0.8 to 0.36 | (18.3, -0.22) | Metal4 (Metal1 to Metal4) |

## Schematic

xschem/ota.sch is now a wired circuit: the bias chain on the left, the SUMP clamps and lift at the input, the pair and tail in the middle low, the folding sources above them, SUMN's clamps and lift beside the pair, and the cascode and sink branches on the right. Local nodes are wires and carry net labels so that their names stay (FP, FN, TAIL, XN, XP, RP, RN). The bias nets and the supplies are labels. The port order is unchanged.

The netlist was compared before and after the redraw:

```
grep -E '^[XRCM]' build/netlist/ota.spice | sort > before.txt   # old schematic
make build/netlist/ota.spice
grep -E '^[XRCM]' build/netlist/ota.spice | sort > after.txt
diff before.txt after.txt                                         # no output
```

The lines are identical, with no intended difference (the dummies are in the layout only).

## Sign-off row

signoff/ota.toml holds one row, ota_gm, from benches/ota_gm.sp. The bench drives IBIAS with 50 uA, holds SUMP and SUMN at 0.788 V (the lifted common mode of the whole input at tt, ss_hot and ff_cold, read from `signoff sim signoff/subin.toml ac` with a print added in a scratch copy), holds OUTP and OUTN at 0.6 V and CMC at 0.51 V, and steps the differential input by 10 mV. The figure is the differential output current over the differential input, which is gm1 times eta. CMC sets only the sinks, which carry no signal, and moving it from 0.48 to 0.54 V leaves the figure unchanged.

| Corner | gm_ms, extracted, first sizes | gm_ms, extracted, second sizes |
|---|---|---|
| tt | 6.42 | 6.37 |
| ss_hot | 5.36 | 5.25 |
| ff_cold | 7.50 | 7.51 |

The first sizes are those of the first cut (schematic and extraction agree to 0.01 mS there; gm1 is 8.52, 7.52 and 9.54 mS, eta 0.75, 0.71 and 0.79). The second sizes are the tail of 34 units and the wider cascode replica that the amplifier note describes (the folding sources went to 330 um afterwards, with 5.5 um fingers, which makes the fold rows taller and leaves the x positions of the script unchanged), run with `signoff run signoff/ota.toml -j 2`; the bench still holds CMC at 0.51 V.

The budget (gm1 of 8 mS per input device at ss_hot, and eta of about 0.7) gives 5.6 mS, which the design as it stands does not reach at ss_hot, since gm1 is 7.5 mS there. The limit is instead the Gm that keeps the bandwidth row. The whole input gives 316 MHz at ss_hot with 5.36 mS, and the closed-loop bandwidth scales with Gm (a quarter-width pair moves Gm by 0.57 and the bandwidth by 0.61), so 300 MHz needs about 5.36 x 300/316 = 5.1 mS. The row is set at 5.1 mS minimum. Extraction is capacitance only, so the DC figure follows the drawn devices, and the row catches a wrong size or a lost device in the layout.

The planted fault tests/faults/ota_pair_quarter_width.patch gives M1P and M1N 3 fingers in place of 12, in the schematic and in the table of the layout script. With it, the drawn pair has one single-finger unit of each side at the ends, one ABBA pair of units and the two dummies. The extracted faulty ota holds 279 devices, matches its schematic, and reads 3.85, 3.07 and 4.52 mS at tt, ss_hot and ff_cold, so the row fails at every corner. The fault's build is `make netlists build/gds/ota.gds`, so the copy does not depend on other cells' scripts.

## Runs

```
make build/netlist/ota.spice build/gds/ota.gds
signoff extract signoff/ota.toml ota          # LVS match, build/extracted/ota.spice
signoff run signoff/ota.toml -j 2             # SIGNOFF PASS in 15 s
```

The run passes DRC (KLayout deck, no errors), LVS, extraction, the row at the three corners and the fault. The area figure is 3154 um2.

## Problems met

**Finger widths rounded down.** Tcl's `expr {66 / 12}` is integer division, so the first layout had 5 um fingers in the pair, 2 um in MT and the sinks, and the bars painted 0.5 um off. The finger width is now `double($w) / $nf`.

**Generator vias.** With its defaults, the generator puts Via1 and Metal2 on every stripe and gate bar, which shorts to any Metal2 rail drawn over the device. Every unit is generated with `viasrc 0 viadrn 0 viagate 0`.

**Identical units on top of each other.** Magic refuses to place a cell on an exact copy of itself, and the fold rows were first placed at the same spot before being moved. Each row is now placed at its own spare height before it is measured.

**Body rail shorted to a neighbour.** The VSS rail of the nbias row was carried out to the ring over the whole width while VCN shared its band. The body net now has its own band.

**Extraction that never ends.** A Metal3 pad of the CMC lead 0.14 um from the VBP spine (a spacing error) made Magic's ext2spice run without end with `cthresh 0`, which signoff's extraction uses. Bisecting the flattened layout found the pair of shapes, and the CMC lead now leaves straight from its tap. A Tcl error in the script also used to leave Magic at its prompt and stall make. The drawing now runs under `catch`, deletes the old GDS first and always quits.

**Dummies in LVS.** Dummies with their drains on TAIL and gates on VSS, or the fold dummies sharing the row's gate bar, were not dropped by LVS. Dummies with every terminal on one net are dropped, so the fold dummies became separate units and every dummy is now tied to its ring.

## Boosted cascodes

The PMOS cascodes' gates come from two boosters outside the ota (booster
note), so the ota brings out FP, FN, GP, GN and REF as Metal4 pins on its
left (FP, GP) and right (FN, GN) edges at the heights of the booster's IN
and OUT pins, with REF on both edges between them. A booster placed beside
each side with its top level with the ota's top meets them in straight
Metal4 lines. The 0.5 pF cap_cmim from REF to VDD (XCREF, 18 um square)
sits over the folding sources on the centre line, its bottom plate on the
VDD strap, its top plate brought down on TopMetal1 to the REF spine.
