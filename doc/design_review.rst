Design review
=============

The plan of SUBIN was reviewed before design work started, and a second
reading of the plan and the specification added D11 and D12. The servo path
that the first transistor cut added to cmfb changed the architecture, so it
was reviewed in the same way, which gave D13 and D14. D15 to D19 are the
findings L1 to L5 of the review of the layout phase. D20 to D25 are the
findings R5 to R8, R10 and R11 of the review of the drawn design, D26 its
finding R9, D27 to D31 the findings G1 to G5 of the review of the
amplifier revision, and D32 to D35 the findings R1 to R4 of the review of
the drawn design. D36 is a fault of the model's shipped defaults. The review
of the 3.3 V I/O variant waits for that variant and stands in
``signoff/pending``.
Each finding
below was worked as a concrete failing case by hand, D36 by a run of the
model's tone testbench. The table keeps the
failing case, its severity, the fix in the design and the test or run that
covers it. Rows marked *pending* wait for a part that is not built yet and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The folded cascode drove Rin = 1 kohm and Rf = 2 kohm directly, so the
       DC loop gain was about 4.5 and the gain from the pads about 1.42.
     - serious
     - Rin and Rf raised to about 4 and 8.5 kohm with gm1 near 8 mS, for a
       loop gain of 20 or more at ss_hot. A second stage was not taken,
       because the input is specified as a folded cascode.
     - ``sine.gain`` at every corner (rows gain_typ, gain), and
       ``stability.loop_gain_db`` held to 26 dB or more by the project row
       loop_gain, which is unmet after five recorded attempts and stands
       in ``signoff/pending`` with its best figure. The gain rows hold because the unit ratio is
       centred for the loop gain that the folded cascode reaches.
   * - D2
     - An input pair sized at L of 0.5 um or more has 0.35 to 0.5 pF of
       input capacitance, which puts the feedback pole near the crossover
       (pm_dm 40 to 50 degrees at ff_cold) or holds the bandwidth to 250 to
       310 MHz at ss_hot.
     - serious
     - Cf cancels the feedback pole, the input pair runs near L = 0.2 um, and
       PMOS sources lift the summing nodes by about 0.2 V to keep the tail in
       saturation.
     - Rows bandwidth and pm_dm at every corner. The model (model/subin.sv)
       carries the feedback pole as c_sum with Rin, Rf and Cf, fitted at each
       corner from the ota's input admittance and the network's admittances,
       and its bandwidth is held to the transistors' by model_bandwidth.
   * - D3
     - The line inductor keeps 1.57 ohm in series at low frequency, so the
       line is 0.9695 of the pad voltage and the gain is at most 1.939 with
       Rf/Rin = 2.
     - serious
     - The unit ratio Rf/Rin is centred for the line loss and the loop gain
       at tt.
     - ``sine.gain`` at tt (gain_typ) and at every corner (gain).
   * - D4
     - At 1 A the line node stands about 1.0 V above VDD, and a 7000 um
       clamp holds the rail only to 1.85 to 2.0 V at ss_hot, so the input
       gates see 2.5 to 2.6 V.
     - serious
     - Gate clamp of sg13_hv diodes at each ota input, a rail clamp of
       20,000 um for 1.7 V at 1 A, and the rail resistance modelled by
       Rparasitic in ``subin``. Minimum gate-clamp devices let the gate go
       1.3 V past VSS in ND (2.72 V of stress at ss_hot), so they are 10 um.
     - The tlp bench in PS, PD, NS and ND at every corner, printing V_pad,
       V_line and the amplifier's rail voltage beside ``lv_stress_v``.
   * - D5
     - The JUNCAP2 drop at 1 A depends on the finger count (1.06 V with 400
       fingers, 1.4 V with 20, 6.5 V if the extraction merges them).
     - serious
     - esd_pad has 200 fingers per device. The kit's model puts its junction
       series resistance on each instance, so the fingers are 100 two-finger
       units (m = 100) rather than one device with ng = 200, which carries
       about a third of the current at the same drop. The extracted netlist
       must keep the units and their ng.
     - The tlp bench's V_pad and V_line at ss_cold, on the schematic and on
       the extracted core side by side (layout-protection note, V_pad at
       ss_cold).
   * - D6
     - A configuration of kind models runs no DRC, LVS or extraction, so
       "extracted" rows would be judged on schematics and a layout fault
       would pass.
     - serious
     - Each drawn leaf gets its layout key in ``signoff/subin.toml`` and a
       configuration of kind analog of its own.
     - Done: every leaf and subin_core has a configuration of kind analog
       (DRC, LVS, extraction and its own row), and ``signoff/rail_clamp.toml``
       carries the planted missing via.
   * - D7
     - With Rf returning to the output on the same side, OUTP moves against
       PADP, and a bench that divides amplitudes never sees swapped outputs.
     - minor
     - OUTP moves with PADP, and the sine post-processing projects the output
       fundamental onto the pad fundamental with its sign.
     - ``tests/test_sine_fft.py``: swapped outputs give a gain of -2, which
       fails the gain rows.
   * - D8
     - With rhigh the trigger time constant spreads by 2.6 over corners and
       temperature, not 2.
     - minor
     - The trigger is sized for 0.5 to 1.3 us over the corners.
     - Row ramp_current at every corner, and the tlp run at ff_hot with the
       clamp still on at 110 ns.
   * - D9
     - A 20 to 30 pF clamp gate cannot turn on within a 200 ps edge, so the
       1.4 A CDM-like pulse charges the VDD capacitance first.
     - minor
     - The gate clamp of D4 protects the ota gates. A tapered driver or
       rail decoupling comes before the stretch row is attempted.
     - The cdm bench at tt (stretch rows cdm_gate, cdm_current).
   * - D10
     - A failed operating point becomes a transient one in ngspice, and AC
       figures are then taken around whatever state it left.
     - minor
     - Every small-signal bench prints the output common mode, the summing
       nodes' common mode and the gate of the ota's output sinks.
     - The project rows ``*_ocm``, ``*_sum`` and ``*_cmc`` of
       ``signoff/subin.toml``.
   * - D11
     - Only the rail resistance between blocks is modelled, and a C-only
       extraction adds none inside rail_clamp and the stages. A drawn clamp
       with 0.3 ohm in its buses puts 2.65 V on the amplifier while the tlp
       bench still prints 2.35 V, and DRC and LVS pass.
     - serious
     - ``subin`` carries an estimated Rparasitic for the 1 A path inside the
       clamp and the stages. Once they are drawn, that path's resistance is
       extracted or calculated from the drawn metal and vias and goes into
       the netlist that the tlp bench simulates.
     - Replaced by D15 and D32: the rail estimate is gone from ``subin``,
       and the tlp bench joins the blocks of the extracted core through the
       drawn path's resistance.
   * - D12
     - If only the leaf cells are drawn, the wiring that joins feedback, ota,
       cmfb and the outputs is never extracted. 50 fF on each output costs
       about 3 % of bandwidth, and 20 fF on each summing node about 4
       degrees of pm_dm, while DRC and LVS see none of these connections.
     - serious
     - The Magic script places and routes the leaves as one input, which
       gets DRC, LVS and an extracted simulation. The inter-block cparasitic
       estimates stay in ``amplifier`` and ``subin`` until then.
     - Done: ``layout/subin_core.tcl`` draws the core, ``signoff/subin_core.toml``
       holds its DRC, LVS and the core_bandwidth row, and every whole-input
       bench simulates its extraction.
   * - D13
     - The cmfb servo has a DC gain of only 17 to 27 and its trim device ran
       at another current density than its mirror, so the output common
       mode sat 4.5 to 9.3 mV under VOCM, and one of 30 mismatch samples
       19 mV under it, against the 20 mV of the startup row.
     - minor
     - The trim device runs at the mirror's current density (L = 1 um).
     - Row startup at every corner, and the project row offset_ocm over 30
       mismatch samples at tt.
   * - D14
     - The servo's integrator capacitor returned to VSS while the trim
       device's source is on VDD, so a 20 mV supply step moved the output
       common mode by 19 mV for up to 300 ns.
     - minor
     - The capacitor returns to VDD.
     - A supply-step deck run once during the review (under 3 mV after the
       fix). No specification row covers supply rejection, so no bench in
       CI repeats it.
   * - D15 (layout L1)
     - The extraction keeps capacitance only, so the rails inside the core
       are ideal nodes and a series rail resistance in ``subin`` cannot reach
       any device voltage. The true ND stress would sit 0.35 to 0.47 V above
       the printed one with a clamp fed from one end.
     - serious
     - The amplifier's supply is its own branch from the clamp's stripes in
       ``layout/subin_core.tcl``. The clamp's strap and via resistance R_k
       (56 mohm at the high-resistance end) is computed in the
       layout-protection note. The tlp bench first added I_plateau x R_k
       to ``lv_stress_v`` in PS and ND. It now carries R_k and the rest of
       the path as resistors inside the core (D32).
     - ``tests/test_tlp.py`` (a larger path resistance gives a larger pad
       voltage and stress), and rows tlp_stress and tlp_current on the
       extracted core at every corner.
   * - D16 (layout L2)
     - Once a cell is drawn, a fault patched into its schematic alone
       changes nothing that is simulated.
     - serious
     - Both circuit faults patch the schematic and the layout script, and
       their builds remake the netlists and the GDS. The gate-via fault
       removes a via stack in ``layout/rail_clamp.tcl`` only.
     - ``[[fault]]`` entries in ``signoff/subin.toml`` (bandwidth,
       model_bw, ramp_current), ``signoff/ota.toml`` (ota_gm) and
       ``signoff/rail_clamp.toml`` (lvs, clamp_ramp). The quarter-width pair
       moves the model's own bandwidth to 200.5 MHz at ss_hot (CI run of
       06c3425), since the model bench fits gm from the drawn ota.
   * - D17 (layout L3)
     - The extracted core has about 2,600 devices, so the whole-input
       benches cost about fifty times the schematic's time.
     - serious
     - Each TLP mode starts from the DUT voltage that the schematic settled
       on, the tlp bench saves only the nodes of the sg13_lv devices, and
       ``.ci/run`` runs the cell configurations beside the whole input. One
       extracted TLP run on esd_pad and rail_clamp alone took 4 minutes at tt.
     - The wall time of every configuration, printed by ``.ci/run``.
   * - D18 (layout L4)
     - Magic writes no ng, so a comparison of finger counts fails on a
       correct layout.
     - minor
     - The stages are compared by device counts, finger widths and drain
       areas (layout-protection note): 200 x 2.5 um and 200 x 3.8 um per
       esd_pad, 100 x 2.5 um and 100 x 3.5 um per esd_line, as drawn. The
       extracted one-finger devices drop 0.4 to 0.75 V less at 1 A than the
       schematic's two-finger units, so the schematic's tlp figure (2.21 V
       at ss_cold) is the cautious one.
     - That comparison on the extracted esd_pad and esd_line, and
       ``signoff sim signoff/subin.toml tlp --corner ss_cold`` with and
       without ``--schematic``.
   * - D19 (layout L5)
     - The stability deck needs the leaf cells, so it never sees the wiring
       that the core adds between them.
     - minor
     - The deck's loads on PADP, LINEP, SUMP and OUTP (and their twins) are
       the extracted core's capacitance on each net, coupling included,
       less the leaves' own: 1, 12, 5 and 24 fF (13 fF on the line nodes
       before the stages were narrowed).
     - Row pm_dm at ff_cold with those loads and the extracted leaves.
   * - D20 (drawn R5)
     - The stability, start-up and power benches fixed IBIAS at 50 uA, so
       the phase margins and the start-up were never run at 45 or 55 uA,
       while the documents said that every row was. At ff_cold with 55 uA
       the margin moves by about a degree against 1.9 degrees of room.
     - serious
     - ``stability.sp``, ``startup.sp`` and ``power.sp`` take the ``ibias``
       parameter, and the rows pm_dm_ibias, pm_cm_ibias and startup_ibias
       hold them at 45 and 55 uA. The README lists the rows run at each bias.
     - Rows pm_dm_ibias, pm_cm_ibias and startup_ibias at every corner.
   * - D21 (drawn R6)
     - The sine bench saved only the pads and outputs. After a failed
       operating point the servo integrator may still be slewing when the
       record starts, and a low output common mode reads as a better HD3
       (about 0.15 dB per mV at ss_hot).
     - serious
     - The bench prints the output common mode's mean (``ocm_mean_v``) and
       its drift over the record (``ocm_drift_mv``, last period less
       first), and the least voltage across the PMOS cascodes
       (``cascode_min_v``). Rows hold the mean to 0.59 to 0.61 V and the
       drift to 0.5 mV either way, which allows at most about 0.1 dB of HD3.
       A servo node started 13 to 80 mV off at ss_hot with 55 uA fails the
       drift row.
     - Rows sine_ocm, sine_ocm_drift, sine_ocm_ibias and
       sine_ocm_drift_ibias at every corner, and ``tests/test_sine_fft.py``.
   * - D22 (drawn R7)
     - The stability deck lumped the core's wiring to ground, so a coupling
       from a summing node to the output of its own side (positive
       feedback, about 0.7 degrees per fF) would stay hidden.
     - serious
     - Each coupling of the extracted core between the summing, folding and
       output nets, less the leaves' own, sits between its nets in the
       deck (the folding nodes by their flattened names), with only the
       rest to ground. The couplings are negative feedback on balance. The
       ac bench's peaking at ff_cold follows pm_dm over the bias range
       (amplifier-design note).
     - Rows pm_dm and pm_dm_ibias at ff_cold, ``tests/test_flat_node.py``,
       and the peaking comparison in the amplifier-design note.
   * - D23 (drawn R8)
     - The cmfb's sense bypass capacitors (6 um, about 55 fF) loaded each
       output differentially, and bandwidth_ibias missed at ss_hot with
       45 uA (297.3 MHz).
     - serious
     - The capacitors are 2 um (about 6 fF), the smallest unit that the
       kit's generator draws, sized for pm_cm; without them pm_cm keeps
       2.5 degrees of room. The out-of-reach records of bandwidth_ibias
       are dropped from its row.
     - Row bandwidth_ibias at every corner, rows pm_cm and pm_cm_ibias, and
       ``signoff/cmfb.toml``.
   * - D24 (drawn R10)
     - The documents gave the loop gain as 22.1, 22.7 and 22.8 dB, listed
       the offset as pending, labelled the ramp row as the extracted core,
       called the TLP table's extremes plateau averages, rested the ota_gm
       floor on a figure that no run named, and kept first-cut stage sizes.
     - serious
     - The README, the datasheet and the notes take their figures from one
       CI run and name it. The offset is a reported figure. The datasheet
       generator reads every status, stretch rows too, from the sign-off
       report, names the ramp row's source as the rail_clamp alone and the
       TLP columns as plateau or extreme. The ota_gm floor (5.13 mS) is
       derived from two named runs. The stage notes give the drawn sizes.
     - ``tests/test_datasheet_tables.py``, and the documents read against
       the values of the final CI run.
   * - D25 (drawn R11)
     - A clean-clone CI run took 32 min 44 s, most of it in the fifteen
       sine transients and the five TLP runs on the extracted core.
     - serious
     - The sine bench settles for two periods and records two on a 0.39 ns
       grid, the tlp bench stops at 140 ns with a 2 ns largest step, the
       start-up and power transients take longer steps, and every
       whole-input bench solves with KLU. Each cut was compared with the
       bench before it at two corners or more (ci-time note). No corner,
       bias point or mode was dropped.
     - The wall and CPU time of every configuration and of the whole run,
       printed by ``.ci/run``.
   * - D26 (drawn R9)
     - The loop gain was 22.1 dB at ss_hot against the project's 26 dB,
       held by the 0.71 share of the pair's current that reached the PMOS
       cascodes and by their output resistance, and the PMOS cascodes had
       0.11 to 0.13 V at the positive peak at ss_hot, which set HD3.
     - serious
     - Each PMOS cascode's gate is driven by a booster, a leaf of its own
       (booster note). The folding sources carry more output-branch
       current, Rf/Rin is 2.2 and Cf 5 um for the new loop gain and
       crossover, and the cmfb's sense bypass is 3 um for the common-mode
       loop. The loop_gain row is met and its out-of-reach records are
       gone.
     - Rows loop_gain, pm_dm, bandwidth and hd3 with their bias rows at
       every corner, and the booster loop rows of the stability bench.
   * - D27 (revision G1)
     - The booster's lower frequency bound was set against a crossover that
       the booster itself moves.
     - serious
     - The booster was sized against the boosted crossover, and Cf
       re-centred for it. The plan's window (three times the boosted
       crossover, below the folding node's pole with 60 degrees) does not
       open on the schematic: a booster fast enough for the lower bound
       loses its own margin, so it runs at about two times the crossover
       and the main loop's rows judge the doublet (booster note).
     - Rows pm_dm, pm_dm_ibias, bandwidth and bandwidth_ibias at every
       corner, and the peaking rows.
   * - D28 (revision G2)
     - Lowering the reference starves the output branch.
     - serious
     - The reference stays at the folding source's saturation edge, from
       the ota's replica MRP1, and the room at the peak comes from a
       shorter cascode (0.13 um). The booster's finite gain leaves the
       folding node up to about 25 mV above the reference at the slow
       corners, toward the failure, so a project row holds it.
     - Row ac_fold, the sine bench's cascode_min_v, and rows hd3 and
       hd3_ibias at ss_hot and ss_cold.
   * - D29 (revision G3)
     - The loop-gain thresholds of the plan gave 25.3 dB.
     - serious
     - The share of the pair's current reaching the output is 0.96 to 0.99
       and the NMOS side's output resistance 60 to 97 kohm (booster note).
     - Row loop_gain at every corner.
   * - D30 (revision G4)
     - The booster's own loop could not be probed on what CI simulates.
     - serious
     - The booster is a drawn leaf (ports IN, REF, OUT, BIAS, VDD, VSS),
       the ota brings out FP, FN, GP, GN and REF, and the stability bench
       has a Tian probe in each booster's output, driven in antiphase and
       together.
     - Rows booster_pm_dm, booster_pm_cm and their bias rows at every
       corner, ``signoff/booster.toml``, and the planted fault
       booster_in_ref_exchanged (row ac_fold).
   * - D31 (revision G5)
     - The booster's load was twice the real figure, and the upper bound
       was set against the wrong pole.
     - minor
     - The cascode gate load was measured (about 0.17 pF at 120 um, most of
       it overlap and fringe), the cascode is 100 um at 0.13 um, and the
       folding node's pole with the gate held is recorded at each corner
       with extracted wiring against the booster loop's crossover.
     - The booster loop rows, and the booster note's table of both bounds
       at each corner.
   * - D32 (drawn R1)
     - The TLP figures carried the clamp's strap resistance (56 mohm) but
       not the stages' cuts and plates or the buses, 0.6 to 3.2 ohm by the
       cut counts of the GDS, and only PADP was pulsed although the core is
       not mirror-symmetric.
     - serious
     - The tlp bench puts each block of the 1 A path (both pad stages, both
       line stages, the clamp, the amplifier) on rails of its own inside
       the extracted core and joins them through lumped resistors computed
       from the drawn cuts and sheets at the kit's high-end values
       (layout-protection note, Path resistance). The stages have Via2
       over every strip's Metal2, TopMetal1 rail sheets under a TopVia2
       grid and wider straps, and the pad stages sit beside the clamp and
       take its stripes directly. Every mode is run on PADP and PADN.
     - Rows tlp_stress and tlp_current over eight runs at every corner,
       and the test in which four times the path resistance gives a
       larger pad voltage and lv_stress_v (tests/test_tlp.py).
   * - D33 (drawn R2)
     - The extracted VDD-to-VSS voltage peaked at 2.07 V on the 10 ns edge
       against 1.42 V on the schematic, with no row and no known cause.
     - serious
     - The cause is the form of the clamp device in the kit's model: one
       instance of ng = 1000 (the schematic) carries its gate's edge
       through 35 ohm of model gate resistance and conducts early, which
       1000 drawn fingers do not. A coupling capacitor CC (fourteen 26 um
       cap_cmim units) from VDD to the clamp gate turns the clamp on with
       the rail's edge (rail-clamp-peak note).
     - Row tlp_rail_peak (1.8 V, the plan's clamp and rail resistance
       budgets) over eight runs at every corner, the rail_clamp row
       clamp_edge_peak (1.7 V), and ramp_current at every corner.
   * - D34 (drawn R3)
     - The clamp's N+ rows reached about 42 um from a tie against LU.b's
       20 um, which the kit's DRC deck does not flag.
     - serious
     - MC's rows are cut into five segments of 20 fingers, each in its own
       ptap ring. The clamp's and the stages' layout scripts compute the
       largest distance from any N+ to a tie from the geometry they draw
       and stop with an error above 20 um.
     - The scripts' own checks on every build, and the clamp's, the
       stages' and the core's configurations passing DRC and LVS.
   * - D35 (drawn R4)
     - The pad stands 6 to 7 V above VSS in PS on a silicided, unballasted
       sg13_hv NMOS whose model has no drain breakdown.
     - serious, open for process data
     - The tlp bench prints the pad's plateau voltage in PS with the path
       resistance included, as a figure with no limit, and the notes and
       the datasheet state that the breakdown is not modelled. The pad
       stage's path resistance was lowered where its capacitance share
       allows.
     - The printed ps_vpad_plateau_v, and the 2 A record of
       ``make tlp-2a`` (doc/notes/tlp-2a.md).
   * - D36
     - model/subin.sv shipped the first fit, made before the boosted
       cascodes, as its defaults: 12.3 % under the transistors' bandwidth
       at tt.
     - serious
     - The defaults are the bench's tt fit.
     - Row model_defaults (10 %) at tt.
