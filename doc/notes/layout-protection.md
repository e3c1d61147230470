# Layout of the protection cells

The three protection cells are drawn with the kit's device generators in short Magic scripts (layout/esd_pad.tcl, layout/esd_line.tcl, layout/rail_clamp.tcl). All three carry their supplies and the pad or line node on TopMetal2, because the 1 A pulse flows through them and the level above straps the cells together on that layer.

## Stages

Each stage device is one generator call of m rows of 50 fingers inside one guard ring (ptap for MN, ntap in the NWell for MP). A row of an even number of fingers has a source/drain strip at both ends, so we give the even strips (0, 2, ... 50) to the rail and the odd strips to the pad or line. Each odd strip is then the shared drain of one two-finger unit, and the ends of every row are rail, next to the guard ring. Short Metal1 bridges tie the ring to the end strips.

| Device | Rows x fingers | Finger | Cell |
|---|---|---|---|
| esd_pad MP | 4 x 50 | 2.5 um, l = 0.4 um | 44.0 um by 53.61 um |
| esd_pad MN | 4 x 50 | 3.8 um, l = 0.45 um | |
| esd_line MP | 2 x 50 | 2.5 um, l = 0.4 um | 44.0 um by 36.8 um |
| esd_line MN | 2 x 50 | 3.5 um, l = 0.45 um | |

The first drawn stages had fingers of 3.5 and 5.5 um (esd_pad) and 4 and 8 um (esd_line), with the same rows. They were narrowed to the stages' capacitance shares (esd-protection.md, Stage capacitance against its share).

Every row has two Metal3 bands. The lower band is the rail. It takes the rail strips through Via2 and the lower gate strip, since the gates of the stage devices sit on their own rail. The upper band takes the pad strips. The generator is asked for Metal2 on the lower 45 % of a rail strip and the upper 45 % of a pad strip only (viadrn +45, viasrc -45), so the pad's Metal2 never runs beside the rail's.

Above the blocks run eight TopMetal1 straps at a 5.5 um pitch, the node straps 3.0 um wide in esd_pad and 3.4 um in esd_line, the rail straps 2.4 um and 4.3 um. The even straps are the pad (or line) and run over both blocks. The odd straps are VSS over MN and VDD over MP. Where a strap crosses a band of its own net a Via3, Via4 and TopVia1 stack joins them, with the TopVia1 array from 0.05 um off the row centre to the finger end, and Metal4 and Metal5 exist only inside these stacks. Via2 covers the whole Metal2 of every strip (two cuts on an MP strip, four on an MN strip). Below MN and above MP a 7 um TopMetal1 sheet joins the rail straps. Three TopMetal2 plates span the cell: VSS over the lower sheet, the pad across the middle, and VDD over the upper sheet. The node plate lands on its straps through TopVia2, and each rail plate on its sheet through a grid of 63 to 67 TopVia2 cuts. The resistance of each part is in the section Path resistance below.

The script computes the largest distance from any point of MN's N+ rows to its guard ring from the geometry it draws and stops with an error above 20 um (LU.b). It reads 9.59 um for esd_pad and 4.55 um for esd_line, taking the ring's outer edge as the tie so that the figure errs long.

The first cut had Metal2 over the whole length of every strip and the straps in Metal4 to TopMetal1 over the full height. Its extracted pad stage read 1203 fF at ss_hot. Most of the extra was side coupling between the Metal2 strips and between the stacked straps and the rail bands. The same layout with the first drawn fingers read 909 fF, and with the present fingers 666 fF at ss_hot (esd_line 321 fF). With the wider straps, the rail sheets and the Via2 cover of the path resistance work it reads 674 fF (esd_line 335 fF), against shares of 680 and 350 fF.

## Rail clamp

MC is 1000 fingers of 20 um (l = 0.45 um) in ten rows of 100, centred on y = 106 with a row pitch of 20.94 um. Each row is cut into five segments of 20 fingers, and each segment is one generator call of ten rows in its own ptap ring. The rings of neighbouring segments share their side, so a tap column stands between every two segments. The strips run from x = 133.2 to 220.28 um and the rings cover x 132.5 to 220.9 and y 1.0 to 211.0. The bands and Metal2 coverage are as in the stages, with the sources (VSS) on the even strips and the lower band and the drains (VDD) on the odd strips and the upper band. Strips 0 and 20 of every segment are sources, tied to the ring by Metal1 bridges, and the bands run on across the tap columns. Both gate strips of every row run on Metal2 across all five segments to a gate bus on the left of the first ring (x 130.2 to 131.5).

The segment width follows the kit's latch-up rule LU.b, which allows no part of an N+ region in a PWell more than 20 um from a pSD-PWell tie. The kit's deck only checks that an N+ shape touches a tie, so the layout script checks the rule itself. The middle of a segment of n fingers lies n x 0.83 / 2 + 0.36 um from the tap columns beside it, which allows at most 46 fingers, and the script takes the widest even segment that divides the row of 100, which is 20. After drawing, it computes for every NMOS ring the largest distance from any point of the ring's N+ rows to the ring's inner edge and stops with an error above 20 um:

| Device | Rows x fingers per ring | Largest distance to a tie |
|---|---|---|
| MC, each of five segments | 10 x 20 | 8.66 um |
| MDN | 1 x 2 | 1.19 um |
| MC as one ring, before the segments (same calculation) | 10 x 100 | 41.86 um |

With segments of 50 fingers the script stops at 21.11 um.

Sixteen TopMetal1 straps of 3.6 um at a 5.5 um pitch from x = 133.2 cover MC, the even ones VSS and the odd ones VDD, each with a via stack on every band of its own net in every row, over the tap columns as well. TopMetal2 is VSS below y = 104.3 and VDD above y = 109.3. A TopMetal2 plate wider than 30 um needs slits, so each half is four stripes of 20.6 to 23.5 um on an 8 um spine at the right edge (x 215.7 to 223.7), and every strap lands on every stripe of its own net. The stripes of a net, and the two nets, are 5 um apart: TM2.bR asks 5 um beside a line wider than 5 um over a run of more than 50 um, and the stripes run side by side over the clamp's width. Their heights are in layout/lib/clamp_stripes.tcl, which the core's script reads too. The cell is 223.7 um by 213.0 um, against 161.0 um by 213.0 um before the segments and CC.

The driver, the trigger and the coupling capacitor CC sit on the left:

| Part | Place | Connections |
|---|---|---|
| CT1 to CT4 | 2 x 2 units of 26 um, lower left | top plates (TRIG) joined on TopMetal1, bottom plates joined on Metal5 and taken to the VSS plate along the lower edge |
| RT | vertical at x = 66, y 90 to 154 | bottom end to TRIG, top end through a stack to the VDD plate |
| MDN | 2 fingers of 10 um at (46, 78) | VSS band through a stack to the VSS plate |
| MDP | 50 fingers of 10 um at (30, 160) | VDD band through four stacks to the VDD plate |
| CC1 to CC14 | 2 x 7 units of 26 um, x 74.2 to 130.0, y 4.5 to 203.3 | bottom plates (GATE) joined on Metal5 and taken to the gate bus by a Via2 to Via4 stack at every row, top plates (VDD) joined on TopMetal1 and landed on the VDD stripes through TopVia2 |

TRIG runs on a Metal5 line at x 60 to 62.5 from the capacitor tab to the driver gates and the foot of RT. GATE leaves MDP's drain band on a Metal4 line at y 161 to 164.5, MDN's drain joins it by a Metal3 riser, and the line runs under CC to the clamp's gate bus, which it reaches through one Via3 and Via2 stack at x 130.2 to 131.5. The planted layout fault removes that stack, which leaves MC's gates and CC's bottom plates on a net of their own.

CT is 52 um a side in the first schematic, over the generator's 30 um limit, so the schematic now shows four 26 um units (CT1 to CT4) with the same plate area, drawn the same way. The perimeter term of the four units adds a little to CT. CC couples the rail's edge into the clamp gate before the driver conducts (rail-clamp-peak.md).

## Ports and sizes

| Cell | Size (um) | Port | Shape (TopMetal2, um) | Label at |
|---|---|---|---|---|
| esd_pad | 44.0 x 53.61 | PAD | x 0 to 44, y 18.15 to 35.71 | (1.0, 26.93) |
| | | VDD | x 0 to 44, y 38.71 to 53.61 | (1.0, 46.16) |
| | | VSS | x 0 to 44, y 0 to 15.15 | (1.0, 7.58) |
| esd_line | 44.0 x 36.8 | LINE | x 0 to 44, y 13.26 to 22.34 | (1.0, 17.8) |
| | | VDD | x 0 to 44, y 25.34 to 36.8 | (1.0, 31.07) |
| | | VSS | x 0 to 44, y 0 to 10.26 | (1.0, 5.13) |
| rail_clamp | 223.7 x 213.0 | VDD | stripes x 0 to 223.7 and spine x 215.7 to 223.7, y 109.3 to 213 | (219.7, 161.15) |
| | | VSS | stripes x 0 to 223.7 and spine x 215.7 to 223.7, y 0 to 104.3 | (219.7, 52.15) |

Every cell has its origin at the lower left. The plates reach both side edges, so the level above can strap to them from either side. The shapes were read from build/gds after `make layout` at the commit that the README's CI run names.

## Schematics

The three schematics are redrawn as wired circuits with the port order kept. The netlists were compared before and after with `grep -E '^[XRCM]' build/netlist/CELL.spice | sort` and diff. esd_pad and esd_line are unchanged. rail_clamp differs exactly by the intended split of the trigger capacitor:

```
< XCT TRIG VSS cap_cmim w=52u l=52u m=1
---
> XCT1 TRIG VSS cap_cmim w=26u l=26u m=1
> XCT2 TRIG VSS cap_cmim w=26u l=26u m=1
> XCT3 TRIG VSS cap_cmim w=26u l=26u m=1
> XCT4 TRIG VSS cap_cmim w=26u l=26u m=1
```

TRIG and GATE keep their names through wire labels, so probes and the extracted netlist use the same names as before.

## Extracted devices

Magic writes one device per gate and no ng, so the check of the stages compares device counts, finger widths and drain areas with the schematic (design review of the layout phase, L4). The drain area is the pad-side area (ad or as) of each extracted device, from build/extracted/CELL.spice after `signoff extract`. Two fingers share one drain strip, and Magic gives each of them half of it. The kit's model, given ad = 0 and ng = 2, computes about 1.3 um2 per MP unit and 2.1 um2 per MN unit of esd_pad (see the note on the ESD protection).

| Device | Schematic | Expected | Extracted | Pad-side area per finger | Per unit (two fingers) |
|---|---|---|---|---|---|
| esd_pad MP | w = 5 um, ng = 2, m = 100 | 200 x 2.5 um | 200 x 2.5 um | 0.475 um2 | 0.95 um2 |
| esd_pad MN | w = 7.6 um, ng = 2, m = 100 | 200 x 3.8 um | 200 x 3.8 um | 0.722 um2 | 1.44 um2 |
| esd_line MP | w = 5 um, ng = 2, m = 50 | 100 x 2.5 um | 100 x 2.5 um | 0.475 um2 | 0.95 um2 |
| esd_line MN | w = 7 um, ng = 2, m = 50 | 100 x 3.5 um | 100 x 3.5 um | 0.665 um2 | 1.33 um2 |

These are the resized stages (esd-protection.md, Stage capacitance against its share), read from build/signoff/CELL/netlists/CELL.spice after `signoff run signoff/CELL.toml`. The kit's w z2/2 gives 0.93 um2 per MP unit and 1.41 um2 per MN unit of w = 7.6 um. The rail end strips at the ends of each row are not shared, so those devices read a larger source perimeter, which does not touch the pad.

### V_pad at ss_cold, schematic and extracted

`signoff sim signoff/subin.toml tlp --corner ss_cold`, once with `--schematic` (leaf netlists, stages as ng = 2 units) and once on the extracted core (one device per finger), resized stages, 1 A plateau:

| Mode | V_pad, schematic | V_pad, extracted | V_line, schematic | V_line, extracted |
|---|---|---|---|---|
| PS | 6.28 V | 5.53 V | 5.71 V | 4.98 V |
| PD | 4.94 V | 4.21 V | 4.40 V | 3.69 V |
| NS | -3.45 V | -3.06 V | -2.97 V | -2.60 V |
| ND | -4.80 V | -4.38 V | -4.28 V | -3.89 V |
| lv_stress_v, worst mode | 2.205 V | 2.124 V | | |

The extracted stage drops 0.4 to 0.75 V less than the schematic's. The extraction writes each finger as its own device with half the shared drain, and the kit's model charges a two-finger instance more junction resistance than two one-finger instances of the same width (esd-protection.md, Stage devices in the kit's model). The silicon has the shared drain of the schematic, so the schematic's figures are the cautious ones; tlp_stress holds on both, with 0.30 V to spare on the schematic.

rail_clamp extracts to 1000 MC devices of 20 um, 50 MDP devices of 10 um, 2 MDN devices of 10 um, RT and the four CT units.

## Clamp strap and via resistance

R_k is the resistance from the clamp's VDD and VSS TopMetal2 shapes to the clamp fingers, which the tlp bench carries as one resistor on each side (Path resistance, below). It is computed from the drawn geometry and the kit's sheet and via resistances in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, typical and high-end variants (the typical values agree with libs.tech/parasitics/itf/sg13g2_typ.itf):

| Layer | Typical | High-end |
|---|---|---|
| Metal1 | 110 mohm/sq | 135 mohm/sq |
| Metal2 to Metal5 | 88 mohm/sq | 103 mohm/sq |
| TopMetal1 | 18 mohm/sq | 21 mohm/sq |
| TopMetal2 | 11 mohm/sq | 15 mohm/sq |
| Via1 to Via4, per cut | 9 ohm | 20 ohm |
| TopVia1, per cut | 2.2 ohm | 4 ohm |
| TopVia2, per cut | 1.1 ohm | 2.2 ohm |
| Contact, per cut | 17 ohm | 22 ohm |

The cut counts are taken from build/gds/rail_clamp.gds of the segmented clamp: 42 TopVia2 cuts per strap on the stripes of its net, 10, 11, 11 and 10 on the VSS stripes from below and 11, 11, 10 and 10 on the VDD stripes (8 VDD and 8 VSS straps), 30 TopVia1 cuts per VDD stack and 33 per VSS stack, 160 each of Via4 and Via3 per stack (one stack per strap and row, 80 on each side), 20 Via2 and 22 Via1 cuts per strip, and 58 contacts per strip. Every segment has its own two end strips, so a row has 50 drain strips and 55 source strips. The current is taken as 1 A spread evenly over the 1000 fingers, and each term is the mean drop at the fingers divided by 1 A:

- TopMetal2: each stripe is fed from the spine and feeds the straps of its net. The VDD straps are spread over 75.2 um from the spine, since the last VDD strap lies under it. The VSS straps are spread over 77 um after 3.7 um that carry the whole current. With stripe height w, R = R_s x (L_0 / w + L / (3 w)) per stripe, four stripes in parallel on each side.
- TopMetal1: a strap is fed from its own half only, so the current of the five rows in the far half runs along it. With r = R_s / 3.6 um per um, a strap current of 1 A / 8 on each side and one tenth of it taken at each row, the drops at the far rows are summed and averaged over all ten rows.
- Metal3 bands: a band is fed from both sides between straps 11 um apart (7.4 um outside the stacks) and is 9.7 um tall, so R = R_s x 7.4 / (12 x 9.7) per segment, eight segments and ten rows in parallel.
- Via2, Via1, Metal1 and contacts: a shared strip carries two fingers and an end strip one. Every drain strip is shared, while 100 of the 1000 fingers have an end strip as source, so the mean strip current seen by a finger is 2 mA on the drain side and 1.9 mA on the source side. Via1 covers 45 % of a 20 um strip, so 55 % of the contacts are fed along 10.9 um of 0.3 um Metal1.

| Term | VDD, typical | VSS, typical | VDD, high-end | VSS, high-end |
|---|---|---|---|---|
| TopMetal2 stripes | 3.11 | 3.62 | 4.24 | 4.93 |
| TopVia2 | 3.27 | 3.27 | 6.55 | 6.55 |
| TopMetal1 straps | 5.05 | 5.04 | 5.90 | 5.88 |
| TopVia1 | 0.92 | 0.83 | 1.67 | 1.52 |
| Via4 and Via3 | 1.41 | 1.41 | 3.12 | 3.12 |
| Metal3 bands | 0.07 | 0.07 | 0.08 | 0.08 |
| Via2 and Via1 | 1.72 | 1.63 | 3.82 | 3.63 |
| Metal1 strips | 0.81 | 0.77 | 0.99 | 0.94 |
| R_k, metal and vias | 16.4 | 16.6 | 26.4 | 26.7 |
| contacts | 0.59 | 0.56 | 0.76 | 0.72 |
| R_k with contacts | 17.0 | 17.2 | 27.1 | 27.4 |

All figures are in mohm. R_k is 33.0 mohm typical and 53.0 mohm at the high-end resistance corner (34.2 and 54.5 mohm with the contacts), which adds 34 to 54 mV to the stress at 1 A. The single-ring clamp gave 33.9 and 54.5 mohm (35 and 56 mohm with the contacts). The new spine stands as close to the straps as before, the TopVia1 and stack counts grow with the eighth VDD strap, and the extra end strips carry half a strip's current. The same calculation on the single-ring geometry reproduces each earlier term, both sides together, within 0.2 mohm. This assumes that the level above feeds each half along its spine. A strap that lands on one stripe only adds that stripe's own spread and the spine between stripes.

## Path resistance

The tlp bench gives each block of the 1 A path its own rail nodes and joins them through lumped resistors (tlp-bench.md, Path resistance). Each value below is computed from the drawn geometry of commit 8528b86, with the first drawn clamp (161 um wide) with the sheet and per-cut values of the table in the previous section, the way R_k is. The cut counts are read from the GDS in build/gds. The current is spread evenly over the fingers of the device that conducts (or over the taps of a bus), and each value is the mean drop at the fingers divided by the segment's current. Where current runs along a strap, a band or a bus with several feeds and taps, the drop is solved as a one-dimensional resistor line. The right-hand stages and buses are mirror images of the left-hand ones and have the same values.

### Drawn path

In each stage the current enters and leaves on its three TopMetal2 plates. Below MN and above MP a 7 um TopMetal1 sheet joins the rail straps and lands on its plate through a grid of 63 to 67 TopVia2 cuts. The node straps (3.0 um in esd_pad, 3.4 um in esd_line) and the rail straps (2.4 um and 4.3 um) reach every row through a via stack whose TopVia1 array runs from 0.05 um off the row centre to the finger end. In esd_line, Via3 and Via4 run 1 um along the band past each strap. Via2 covers the whole Metal2 of every strip, which gives two cuts on an MP strip and four on an MN strip. The Via1 and contacts are the kit generator's.

In subin_core each pad stage sits beside the clamp across the two halves of its stripes. Its VSS plate is part of the top VSS stripe (y 83.5 to 104.3), and its VDD plate joins two VDD stripes between the stage and the clamp, so the stage is about 10 um from the clamp. Each line stage stays by the termination, upside down, with its VDD plate at the bottom. It has its own buses, each TopMetal2 over TopMetal1 with TopVia2 over their whole area: VSS (22 um wide) from the four VSS stripes up to its VSS plate, and VDD (26 um wide) from the three VDD stripes above the pad stage up to its VDD plate. The pad stage's node plate runs out to the core's edge on TopMetal2, where the bond pad's lead lands, and the VSS bus passes under it on TopMetal1 alone. The amplifier's VSS rises on a 7 um Metal5 riser between the pad stage and the clamp, and its VDD on the 10 um TopMetal2 column from the clamp's top stripe.

### Segments

The stage segments run from the plate to the devices. A node segment ends at the drains of the device that conducts, so it is given through MP (PS, PD) and through MN (NS, ND). The node plate is taken as the port node, and the rail plates are fed from the edge that faces their bus.

| Segment | From, to | Rests on | Typical (mohm) | High-end (mohm) |
|---|---|---|---|---|
| R_padp_node, through MP | esd_pad node plate, MP drains | 32 TopVia2 on four 3.0 um node straps, 16 stacks of 3 TopVia1, 14 Via4 and 14 Via3, four 0.95 um Metal3 bands, 100 drain strips of 2 Via2, 2 Via1 and 7 contacts | 300 | 593 |
| R_padp_node, through MN | esd_pad node plate, MN drains | 32 TopVia2, 16 stacks of 6 TopVia1, 21 Via4 and 21 Via3, four 1.6 um bands, 100 strips of 4 Via2, 4 Via1 and 11 contacts | 192 | 375 |
| R_padp_vdd | MP sources, esd_pad VDD plate | sheet with 63 TopVia2 and 12 on four 2.4 um straps, 16 stacks of 4 TopVia1 and 18 Via4 and Via3, 104 strips of 2 Via2, 2 Via1 and 7 contacts | 252 | 491 |
| R_padp_vss | MN sources, esd_pad VSS plate | sheet with 63 TopVia2 and 12 on the straps, 16 stacks of 4 TopVia1 and 20 Via4 and Via3, 104 strips of 4 Via2, 4 Via1 and 11 contacts | 190 | 366 |
| R_linep_node, through MP | LINEP (the node plate), MP drains | 16 TopVia2 on four 3.4 um node straps, 8 stacks of 3 TopVia1 and 22 to 26 Via4 and Via3, two 0.95 um bands, 50 strips of 2 Via2, 2 Via1 and 7 contacts | 517 | 1015 |
| R_linep_node, through MN | LINEP (the node plate), MN drains | 16 TopVia2, 8 stacks of 6 TopVia1 and 33 to 39 Via4 and Via3, two 1.45 um bands, 50 strips of 4 Via2, 4 Via1 and 10 contacts | 331 | 640 |
| R_linep_vdd | MP sources, esd_line VDD plate | sheet with 67 TopVia2 and 8 on four 4.3 um straps, 8 stacks of 8 TopVia1 and 39 to 45 Via4 and Via3, 52 strips of 2 Via2, 2 Via1 and 7 contacts | 354 | 695 |
| R_linep_vss | MN sources, esd_line VSS plate | sheet with 63 TopVia2 and 4 on the straps, 8 stacks of 8 TopVia1 and 33 to 39 Via4 and Via3, 52 strips of 4 Via2, 4 Via1 and 10 contacts | 263 | 506 |
| pad lead | PADP at the core's edge, esd_pad node plate | 26 um of 17.6 um TopMetal2 | 16 | 22 |
| pad VSS | VSS, vss_plate_padp | 9.5 um of the 20.8 um VSS stripe between the stage and the clamp | 5.0 | 6.9 |
| pad VDD | VDD, vdd_plate_padp | two joints of 3.9 and 6.0 um and 7.5 um of two 22.5 um VDD stripes | 4.1 | 5.5 |
| line VSS bus | VSS, vss_bus_left_line | four VSS stripes (89.3 um of height) 68.5 um long into the 22 um bus (1547 TopVia2), 218 um up to the stage's strip, 21.6 um of it on TopMetal1 alone under the pad's lead | 92 | 118 |
| line VSS strip | vss_bus_left_line, vss_plate_linep | 72 um of 10.3 um TopMetal2 over TopMetal1, in the core of the wider clamp (41 um and 27 / 35 mohm before) | 48 | 62 |
| line VDD bus | VDD, vdd_bus_left_line | three VDD stripes 42.5 um long into the 26 um bus (962 TopVia2), 84 um up to the stage's strip | 32 | 42 |
| line VDD strip | vdd_bus_left_line, vdd_plate_linep | 19 um of 11.5 um TopMetal2 over TopMetal1, in the core of the wider clamp (15 um and 8.9 / 11.5 mohm before) | 11.2 | 14.4 |
| amplifier VSS | VSS, vss_amp | stack of 24 TopVia2 and 140 TopVia1 on the top VSS stripe, 135 um of 7 um Metal5 riser, 55 um of 6 um Metal5 to the termination's sheet | 2573 | 3060 |
| amplifier VDD column | VDD, vdd_amp_column | 232 um of the 10 um TopMetal2 column from the clamp's top stripe | 255 | 347 |
| amplifier VDD, ota | vdd_amp_column, vdd_amp_ota | stack of 4 TopVia2, 44 TopVia1 and 168 Via4 onto the Metal4 sheet of the ota and boosters | 379 | 760 |
| amplifier VDD, cmfb | vdd_amp_column, vdd_amp_cmfb | 98 um more of the column and a stack of 4 TopVia2 and 44 TopVia1 | 433 | 788 |
| clamp | VDD and VSS stripes, fingers | R_k with the contacts, section "Clamp strap and via resistance": 17.0 and 27.1 mohm on the VDD side, 17.2 and 27.4 mohm on the VSS side | 34.2 | 54.5 |

The rail clamp then grew to 223.7 um for its tap columns and its gate coupling capacitor (Rail clamp, above). The core widens by the same 62.7 um to 382.7 um, so that the pad stages, the clamp's stripes between them and the VSS bus keep their drawn shapes, and the amplifier and the line stages keep their places about the centre line. The line stages' strips to their buses grow (the two rows above, the sheet times the new length over the plate's height). The VDD bus keeps 2 um clear of the clamp, where it now sits, so its feeds from the stripes are shorter than in the calculation of the line VDD bus, whose figure is kept and errs high. The bench's PATH holds the high-end column.

The right-hand side has the same segments, named with padn, linen and right. The pad stages no longer share a bus with the line stages, so there is no chain from one stage to the other. The amplifier's branches carry only the amplifier's own current in a pulse. Their high values come from the Metal5 riser and the four TopVia2 cuts of each VDD tap.

### Before and after

The first drawn path had one Via2 cut per strip, 2.4 um straps, TopVia2 only on the straps (8 and 12 cuts on esd_pad's rail plates, 4 and 4 on esd_line's), and both stage columns high above the clamp on a 12 um TopMetal2 VDD bus and a 12 um TopMetal1 VSS bus.

| Segment | First drawn, typical / high-end (mohm) | Now, typical / high-end (mohm) |
|---|---|---|
| R_padp_node through MP / through MN | 384 / 768, 316 / 630 | 300 / 593, 192 / 375 |
| R_padp_vdd / R_padp_vss | 462 / 910, 336 / 670 | 252 / 491, 190 / 366 |
| R_linep_node through MP / through MN | 753 / 1518, 624 / 1252 | 517 / 1015, 331 / 640 |
| R_linep_vdd / R_linep_vss | 905 / 1795, 805 / 1613 | 354 / 695, 263 / 506 |
| pad stage to the clamp, VDD / VSS | 192 / 262, 433 / 562 | 4.1 / 5.5, 5.0 / 6.9 |
| line stage to the clamp, VDD / VSS | 171 / 233, 563 / 853 | 41 / 53, 120 / 153 |
| amplifier VSS | 2685 / 3192 | 2573 / 3060 |

So the pad stage's path in PS, from PADP through MP, its VDD side and its bus, falls from 1.04 to 0.57 ohm typical (1.94 to 1.11 ohm high-end), and in NS from 1.08 to 0.40 ohm. The line stage's path in PS falls from 1.83 to 0.91 ohm. The stages are still the largest terms of the path, and esd_pad has no room left for more metal, since it reads 674 fF at ss_hot against its 680 fF (`signoff run signoff/esd_pad.toml` at dbfa44f, the stages being the same since 9442e18). esd_line reads 335 fF against 350 fF. What remains in each stage is spread over TopVia1, Via3 and Via4, Via2, the generator's Via1 and the contacts, and each of these is bounded by the finger pitch and the band height, which the capacitance sets. The wiring that the core adds to PADP is 10.2 fF and to LINEP 26.9 fF (the sum of the C elements of `signoff extract` on subin_core less the stage's own), against 0.4 fF and 29.6 fF before.

## Sign-off

Each cell has signoff/CELL.toml of kind analog with the corners tt, ss_hot and ff_cold (rail_clamp also ss_cold, where its edge peaks highest) and its rows on the cell alone. The extracted figures are from the CI run of fcd69ce, the schematic ones from `signoff sim signoff/CELL.toml BENCH --schematic`.

The stage rows use benches/stage_cap_pad.sp and benches/stage_cap_line.sp, which bias the pad or line node at 0.6 V with VDD at the corner's supply and read the capacitance at 1 GHz from the AC current. The limits come from the match budget in the SUBIN architecture (Budgets, Match). The pad stage may take C1 = 0.8 pF less the 80 fF bond pad and 40 fF of wiring, which is 680 fF. The line stage may take C2 = 0.4 pF less about 20 fF for the termination and Rin and 30 fF of wiring, which is 350 fF.

| Row | Limit | Schematic, tt / ss_hot / ff_cold | Extracted, tt / ss_hot / ff_cold | Status |
|---|---|---|---|---|
| pad_stage_cap | 680 fF | 522 / 535 / 512 | 657 / 674 / 643 | met |
| line_stage_cap | 350 fF | 247 / 253 / 242 | 327 / 335 / 320 | met |
| clamp_ramp | 1.0 mA | | 0.0150 / 0.0220 / 0.0154, and 0.0182 at ss_cold | met |
| clamp_edge_peak | 1.7 V | 1.283 / 1.406 / 1.173, and 1.347 at ss_cold | 1.384 / 1.437 / 1.323, and 1.475 at ss_cold | met |

The first drawn stages missed both rows (885 / 909 / 866 fF and 585 / 600 / 573 fF extracted), because they had been sized for the TLP drops with the match's room spent on them. About 130 fF of the pad stage and 65 fF of the line stage lie between the pad strips and the neighbouring gate and rail strips inside the generated devices, where the schematic's model does not see them. The stages were then narrowed to their shares (esd-protection.md, Stage capacitance against its share); the table shows the resized stages. The schematic figures are from `signoff sim signoff/CELL.toml stage_cap --schematic`.

The rail clamp's rows are the ramp bench (benches/ramp.sp) and the edge bench (benches/clamp_edge.sp, rail-clamp-peak.md) on the clamp alone. The schematic's ramp figures were not rerun after CC was added. In CI `signoff run signoff/rail_clamp.toml` ends SIGNOFF PASS in 276 s on one core in the CI run of a19f89c, before its benches took KLU. esd_pad and esd_line pass DRC, LVS, extraction and their rows, in about 15 s each. The two planted faults of the clamp:

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| via stack on the clamp gate left out | tests/faults/rail_clamp_gate_via.patch | make layout | lvs |
| R and C of the trigger exchanged, in the schematic and the layout | tests/faults/rail_clamp_rc_exchanged.patch | make netlists layout | spec:clamp_ramp |

With the via stack left out, LVS finds the clamp gates and CC's bottom plates on a net of their own. With R and C exchanged, the clamp draws 148 to 402 mA during the ramp (worst at ff_cold). Both patches rebuild every layout in layout/, so a fault run also depends on the other cells' scripts building.

## Extracted TLP, first timing

With esd_pad and rail_clamp drawn, one TLP run was timed on the extracted cells (design review of the layout phase, L3). A copy of signoff/subin.toml with layout keys for esd_pad and rail_clamp was run as `time signoff sim build/scratch-protection/subin_tlp.toml tlp --corner tt`, and the same command on signoff/subin.toml gave the schematic figures. Both runs cover all four modes, two at a time.

| | Schematic | esd_pad and rail_clamp extracted |
|---|---|---|
| wall time | 5.4 s | 4 min 2 s |
| CPU time | 8.7 s | 6 min 39 s |
| lv_stress_v, worst of four modes | 2.050 V | 2.019 V |
| pulse_a, least | 1.004 A | 1.007 A |
| ps_vpad_v / ps_vline_v | 5.025 / 4.441 V | 4.658 / 4.149 V |
| ps_rail_v / ps_rail_late_v | 1.409 / 1.341 V | 1.921 / 1.341 V |
| pd_vpad_v / pd_rail_v | 3.606 / 0.581 V | 3.285 / -0.491 V |
| ns_vpad_v / ns_vline_v | -2.524 / -1.961 V | -2.353 / -1.851 V |
| nd_vpad_v / nd_vline_v | -3.895 / -3.307 V | -3.698 / -3.174 V |
| nd_rail_v / nd_rail_late_v | 1.403 / 1.335 V | 1.926 / 1.337 V |

The extracted run is about 45 times slower, close to the fifty that the review expected. The pad and line drops fall by 0.1 to 0.4 V, probably because the extracted stage has 400 separate devices in place of two instances with m = 100, and the kit's junction resistance applies per instance. The rail peak during the edge rises by about 0.5 V, while the rail late in the pulse is unchanged, so the extracted clamp turns on later. The likely cause was taken to be the extracted gate net, which carries about 2.3 pF of wiring to VDD and VSS on top of the gate itself. That was wrong: the gap follows the form of the clamp device in the kit's model (rail-clamp-peak.md). R_k is not in these figures.

## Problems met

- The generator's sg13_hv_nmos with full Via1 coverage puts the source/drain Metal2 0.15 um from the gate strip (M2.b asks 0.21 um) at l = 0.45 um, where it does not shorten the strip as it does for l = 0.4 um. The 45 % coverage used for the coupling moves the strip ends clear of it.
- TopVia1 needs 0.42 um of TopMetal1 around it (TV1.d), so via5 is painted 0.35 um inside the strap edges.
- Four gencell calls with the same instance name left one capacitor unit. The units are now CT1 to CT4.
- The metal3 joins to MDN's bands first stopped 0.07 um short of the band ends, which left MDN's drain off GATE in LVS and would have failed M3 spacing. They now overlap the bands.
- The Metal2 pad of RT's VDD end was under the Metal2 minimum area (M2.d) and is enlarged.
- Whole TopMetal2 halves over the clamp need slits (wider than 30 um), so they are drawn as stripes on a spine.
- A fault run rebuilds every script in layout/ in its copy of the tree. One such run hung for over ten minutes in another cell's script while that cell was being drawn, and was stopped. The repeated run passed.
- The wider clamp (223.7 um) met a core script that placed the clamp at a fixed 161 um width, and the stripes that ran out to the buses shorted VDD to VSS. The core now reads the clamp's width from its GDS, and its own width follows (the clamp's plus 159 um), so the pad stages and the buses outside them keep their shapes.
- With the core widened, the line stages moved with the centre line and the VDD bus between them and the pad stages grew to 57 um, then met the clamp's spine on the right, and both failed the TopMetal1 and TopMetal2 slit rules (Slt.c, 30 um). The VDD bus is now 26 um wide and ends 2 um before the clamp's edge.
- A layout script that stopped with an error left the previous GDS in build/gds, which the next step took for the new one. The Makefile now removes the GDS before the script runs.
