# Layout of termination, feedback and cmfb

These three leaves are mostly passive devices, so each layout is built around
its resistor array and its MIM units. Each script in layout/ draws the cell
with the kit's generators and paints the wiring by hand. The schematics were
redrawn as wired circuits at the same time, and signoff/CELL.toml holds one
row on each cell.

## termination

The two rppd legs RP and RN (20 um wide, 3.62 um long) sit side by side above
the centre-tap capacitor, mirrored about the cell's vertical centre line. The
58 um capacitor is beyond the generator's 30 um limit, so it is now four units
of 29 um (CB1 to CB4) on a 32 um pitch, with the schematic showing the same
four units. The bottom plates are joined in one Metal5 sheet (VSS) and the top
plates by TopMetal1 straps (CT). Each leg's CT end drops straight onto the top
plate straps through a via stack the full width of the leg. The line end
climbs to a 4 um TopMetal1 strap that runs out to the cell's side, so INP and
INN stay short and wide. The guard rings reach the VSS sheet through a via
stack on their outer sides.

Cell: 62.2 x 75.8 um.

| Port | Layer | Label at (um) | Shape |
|---|---|---|---|
| INP | TopMetal1 | (12.48, 73.8) | x 0 to 24.96, 4 um wide, at the left edge |
| INN | TopMetal1 | (49.72, 73.8) | x 37.24 to 62.2, 4 um wide, at the right edge |
| VSS | Metal5 | (31.1, 2.0) | the capacitor sheet, 4 um strip along the bottom edge |

## feedback

All sixteen resistors of both sides are rppd units of 1 x 15 um in one
generator array of eighteen (pitch 1.48 um, one guard ring). Units 0 and 17
are dummies with both ends shorted to the guard ring, so signoff's LVS drops
them and the schematic does not show them. The order of units 1 to 16 is

```
RFN7 RFP3 RFN6 RFP4 RFN5 RFP1 RFN2 RIP1 RIN1 RFP2 RFN1 RFP5 RFN4 RFP6 RFN3 RFP7
```

The two sides alternate, and each unit has its mirror image on the other side
of the centre, so the P and N networks share a centroid. Within one side, the
gradient-weighted position of Rf (two series units plus a fifth of the mean
of the five parallel units, over 2.2) falls 0.15 pitch from the position of
Rin, the nearest that an alternating row allows, so a linear gradient in
sheet resistance nearly cancels in Rf/Rin. Each terminal reaches a
Metal3 track through a Metal2 stub. The summing node, Rin's and RFP1's common
end, has its own short track (units 6 to 8 for SUMP, 9 to 11 for SUMN) and
rises on Metal4 to Cf's top plate and the top edge. Cf (5 um) sits above
the tracks on each side with the output on its bottom plate.

Cell: 40.0 x 39.5 um.

| Port | Layer | Label at (um) | Shape |
|---|---|---|---|
| LINEP | Metal3 | (0.5, 9.0) | track, 0.8 um wide, at the left edge |
| LINEN | Metal3 | (39.5, 9.0) | track, 0.8 um wide, at the right edge |
| SUMP | Metal4 | (16.3, 39.0) | column, 1.0 um wide, at the top edge |
| SUMN | Metal4 | (23.7, 39.0) | column, 1.0 um wide, at the top edge |
| OUTP | Metal4 | (35.5, 39.0) | column, 1.0 um wide, at the top edge |
| OUTN | Metal4 | (4.5, 39.0) | column, 1.0 um wide, at the top edge |
| VSS | Metal1 | (20.0, 0.8) | strap, 1.6 um wide, along the bottom edge |

The extracted wiring on SUMP and SUMN is 5.3 fF each (all capacitors that
touch the net, coupling included, at tt), against the 20 fF that the
stability deck assumes for the summing node with the ota's wiring. OUTP and
OUTN carry 16 to 17 fF, mostly the Metal4 column and Cf's bottom plate.

## cmfb

Every transistor is drawn as single-finger units. The NMOS row holds the fast
pair as MA MB MB MA (four 5 um units) between two dummies, the tail MT (two
2.5 um units) and the control diode ND, then the servo pair as MSA MSB MSB
MSA (four 1 um units at L = 1 um) between two dummies, and the servo tail MST.
The dummies have gate, source and drain on the substrate ring, so LVS drops
them as shorted devices and the schematic does not show them. The PMOS row
above holds the loads PA and PB (two 5 um units each), the mirror PC, the
servo load PSD and PSM, and the trim PTR, in an n-well with its own tap ring.

NMOS gates are contacted at the top and PMOS gates at the bottom, so all gates
meet in the middle channel and every source and drain leaves on the outer
side. The gate nets of the two rows use different tracks of the middle
channel (NMOS the lower four, PMOS the upper four), so no two stubs can meet.
Sources on VSS or VDD land on their ring with via1 instead of a track. Nets
that appear in more than one channel climb on their own Metal4 column to the
right of the rows, and VOCM, CMC and VBN carry on down to the bottom edge.

The sense resistors RSP and RSN (rhigh, 0.5 x 57 um) stand on the left, with
their lower ends directly on the CMS track. CSP and CSN (3 x 3 um) sit above
their upper ends, and CMS reaches the caps' joined bottom plates on a Metal4
column between the resistors. The caps were 6 x 6 um at first, were made
2 x 2 um for the amplifier's bandwidth (amplifier-design.md, "Sense bypass
capacitors") and went to 3 x 3 um for the common-mode loop's phase margin
with the boosted cascodes. They kept their centres,
and a TopMetal1 strap joins CSN's top plate to the OUTN port, so the cell's
outline and ports are the same as before. The integrator CH (36 um) is four
units of 18 um on one Metal5 sheet (VDD) above the PMOS row, as in the
schematic. SRV reaches the top plates through a TopMetal1 strap from its
Metal4 column.

Cell: 73.4 x 89.5 um.

| Port | Layer | Label at (um) | Shape |
|---|---|---|---|
| OUTP | TopMetal1 | (1.3, 82.52) | 2.6 um wide, at the left edge |
| OUTN | TopMetal1 | (14.1, 88.68) | 5.6 x 1.6 um, at the top edge |
| VOCM | Metal4 | (68.5, 0.5) | column, 0.8 um wide, at the bottom edge |
| CMC | Metal4 | (65.7, 0.5) | column, 0.8 um wide, at the bottom edge |
| VBN | Metal4 | (69.9, 0.5) | column, 0.8 um wide, at the bottom edge |
| VDD | Metal5 | (40.8, 85.1) | the integrator's sheet, 39.6 um wide, top 1 um labelled |
| VSS | Metal3 | (36.7, 1.3) | track, 0.6 um wide, across the whole cell |

## Redraw comparison

Before the redraw the device lines of each netlist were saved, and after it
they were compared:

```
grep -E '^[XRCM]' build/netlist/CELL.spice | sort > before/CELL.txt   # before
make build/netlist/CELL.spice
grep -E '^[XRCM]' build/netlist/CELL.spice | sort | diff before/CELL.txt -
```

| Cell | Difference |
|---|---|
| termination | XCT (58 x 58 um) replaced by XCB1 to XCB4 (29 x 29 um each, CT to VSS) |
| feedback | none |
| cmfb | XCH (36 x 36 um) replaced by XCH1 to XCH4 (18 x 18 um each, SRV to VDD) |

Both differences are the capacitor splits that the generator's 30 um limit
asks for. The four units have the same area as the single capacitor and
about 1.4 % (cmfb) and 0.9 % (termination) more capacitance from the longer
perimeter. Net names were kept by naming the internal wires (CT in termination, FP1,
FP2, FN1 and FN2 in feedback, CT, ST, DA, DB, DS, SRV and CMS in cmfb), and
the port order is unchanged.

## Extraction

| Cell | Extracted devices | Schematic instances |
|---|---|---|
| termination | 2 rppd, 4 cap_cmim | 6 |
| feedback | 18 rppd (2 dummies), 2 cap_cmim | 18 |
| cmfb | 16 sg13_lv_nmos (4 dummies), 8 sg13_lv_pmos, 2 rhigh, 6 cap_cmim | 21 |

Magic also writes one floating net at the lower end of every rppd and rhigh
body, which signoff ties to ground through 1e15 ohm. These nets only carry a
little capacitance, and the resistor terminals themselves are connected as
drawn.

## Rows

Each configuration was run with `signoff run signoff/CELL.toml -j 2`. The
figures are from the extracted netlists.

| Row | Bench | Limit | tt | ss_hot | ff_cold | Wall time |
|---|---|---|---|---|---|---|
| leg_resistance | termination_r | 45.54 to 55.66 ohm | 50.53 | 55.62 | 45.68 | 9 s |
| feedback_ratio | feedback_ratio | 2.178 to 2.222 | 2.2000 | 2.2000 | 2.2000 | 9 s |
| sense_resistance | cmfb_sense | 150 kohm or more | 184.9 | 201.8 | 154.4 | 9 s |

DRC, LVS and extraction pass on all three cells, and each configuration ends
SIGNOFF PASS. The resistor figures equal the schematic's, since resistor
bodies are taken from the drawn sizes and not extracted.

## Design failures

**Termination leg at ss_hot.** With the first leg of 3.63 um the rppd leg was
50.66 ohm at tt but 55.77 ohm at ss_hot (wcs sheet resistance at 85 C), 0.1 ohm
over the row's 10 % window. The spread from ff_cold to ss_hot is a factor of
1.218, which only just fits in plus or minus 10 % (1.222), so the leg has to sit
in the middle of the window. At 3.62 um it gives 50.53, 55.62 and 45.68 ohm at
tt, ss_hot and ff_cold, met by 0.04 ohm at both ends. The 0.13 ohm change moves
the 50 ohm match by less than 0.3 %.

**Sense resistance at ff_cold.** The first rhigh sense resistors (55 um) were
178 kohm at tt but 149.0 kohm at ff_cold, under the 150 kohm of the amplifier
budget. They are now 57 um, which gives 154.4 kohm at ff_cold. The resistor
sets the DC loop gain of the whole input, so the whole-input rows were run
again with it.

## Layout problems met

- feedback, DRC TV1.d: TopMetal1 must enclose TopVia1 by 0.42 um, and the
  strap to Cf's top plate ended at the edge of the via area. The strap now
  runs 0.5 um past the via area.
- cmfb, LVS: the PMOS ring (the n-well and every PMOS source) came out as a
  net of its own, because the VDD track only spanned the integrator's via
  row and never reached the ring's stub. The ring's stub position is now part
  of the VDD track's span.
- feedback_ratio printed -2.25 at first, because a source's current is
  positive into its plus terminal. The bench now negates the Rin current.
