# Amplifier: first transistor cut

The amplifier is a single-stage NMOS-input folded cascode (ota) with a
resistive-sense common-mode loop (cmfb) and an rppd feedback network
(feedback). spice/amplifier.sp joins the three leaves and adds the estimated
wire loads (20 fF on each summing node, 50 fF on each output). The figures
below are from the schematic netlists at the five sign-off corners.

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
| fast | MA, MB pair at 40 uA each, PA diode, PC mirror at 0.6 of PA | sets the loop above a few MHz, about 100 MHz crossover |
| servo | MSA, MSB pair at 5 uA each, PSD and PSM mirror, 2 pF integrator CH, trim source PTR | removes the DC error |

The sense resistors are 163 kohm rhigh with about 60 fF across each. The
servo's unity gain is near 5 MHz, far below the fast loop's crossover, so the
common-mode phase margin is set by the fast path alone.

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

## Low-frequency loop gain (project row, at least 26 dB): unmet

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

The best figure is 22.8 dB at ss_hot with the design as it stands (25.3 dB at
ff_cold). The stability bench also prints loop_gain_20m_db, the loop gain at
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
