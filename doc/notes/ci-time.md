# CI time

The whole of CI stays under 30 minutes on the machine's 8 cores (SUBIN
architecture, CI time). Almost all of it is `signoff run
signoff/subin.toml`, whose benches simulate the extracted core (about
2,600 devices). In the run of commit 1ecda45, the per-bench time of
those simulations added up to about 9,000 s, counting every corner, IBIAS
point and mismatch sample: sine 3,660 s (15 runs), tlp 2,910 s (5 runs of
four modes each), startup 990 s, offset 370 s (30 samples), ac 300 s, ramp
310 s, and s11, stability, cdm and power 100 to 130 s each. The two fault
reruns took another 2 minutes.

## Failure: one run over the budget

Two runs of .ci/run on a clean clone, doing the same work:

| Commit | Wall time | CPU time (user) | subin.toml wall time |
|---|---|---|---|
| 150575f | 25 min 22 s | 154 min | 1,483 s |
| 1ecda45 (docs and a comment only) | 30 min 1 s | 189 min | 1,756 s |

The two commits differ only in documentation and a comment, so the same
simulations ran, and the second run used 23 % more CPU time for them: the
machine itself ran slower during it. We
started nothing else while it ran. With subin.toml on six cores and the
cell configurations on two, that variation is enough to cross 30 minutes.

First fix: subin.toml gets seven cores and the cell configurations one.
The cell configurations, run one after another, took 9 minutes of wall time
on two cores, with rail_clamp (4 min 47 s, including its two fault reruns)
the largest of them. That leaves room beside the whole input on one core.
.ci/run at 9e82422 then took 28 min 37 s (188 CPU minutes, so still on the
slow machine): subin.toml 1,668 s, and the cell configurations 854 s on one
core. That is under 30 minutes, but not by much, because the whole input
is limited by its total bench time and not by how it is scheduled.

Second fix: the three slow transients that hold a waveform flat for most of
their length had their largest internal step tied to the output step. The
tlp bench had 0.1 ns over 200 ns, the startup bench 5 ns over 12 us, and the
ramp bench 10 ns over 20 us. Their largest internal steps are now 0.5 ns,
20 ns and 50 ns. ngspice's own error control still shortens the step on the
edges. Each was compared with the CI runs of 150575f and 9e82422 (the same
circuit and benches) at the same corners,
with `signoff sim signoff/subin.toml BENCH --corner C`:

| Bench, corners | Before | After | Time before, after |
|---|---|---|---|
| tlp, ss_hot, four modes | 2.0920, 0.8365, 0.8745, 2.1259 V | 2.0920, 0.8366, 0.8745, 2.1259 V | about 570 s, 157 s |
| tlp, ss_cold, ND and PS | 2.1237, 2.1043 V | 2.1251, 2.1043 V | |
| tlp, tt and ff_cold, worst mode | 2.0158, 1.8659 V | 2.0158, 1.8659 V | |
| startup, tt and ss_hot | 1.5535, 4.2765 mV | 1.5535, 4.2765 mV | about 200 s, 80 s for both |
| ramp, tt, ss_hot, ff_cold | 3.1185, 2.6303, 3.5845 uA | 3.1177, 2.6304, 3.5822 uA | 25 s for all three |

The sine bench (15 runs, the largest share) was left alone at that time,
because its step sets the accuracy of the HD3 figure, which has 0.5 dB of
margin at ss_hot with 55 uA. It was cut later (below).

.ci/run on a clean clone at 7efbd5a, with both fixes, took 17 min 34 s
(104 CPU minutes): subin.toml 1,013 s, of which 95 s were the fault reruns.
Every figure in the README's table, which came from the run of 150575f,
read the same in this run to the digits shown there.

The model bench added five command runs (three small decks, the closed loop
on the extracted core and about 20 s of Icarus each, roughly 6 CPU minutes),
and the second fault entry of the quarter-width pair reruns the model bench
at the five corners. .ci/run at 8d037da took 17 min 4 s and at c81f3d6
17 min 31 s (subin.toml 991 s and 1,016 s, faults 209 s and 210 s).

## Failure: 32 minutes on a clean clone, and ten more start-up runs

A clean-clone run of .ci/run at 763610f took 32 min 37 s on a slower
machine, with 188 CPU minutes. Of its 161 CPU minutes of benches, the 15
sine runs took 87, the five TLP runs 25, the model 10, start-up 10, the
offset samples 8 and the ac runs 7. The start-up bench then gained its two
bias points, which would have added ten runs. The cuts below bring the run
down without dropping a corner, a bias point or a mode. Each was compared
with the bench before it on the same extracted netlists; the CPU times are
user plus system time of one run on this machine.

KLU. The whole-input benches now solve with ngspice's KLU in place of its
default sparse solver ([spice] options in signoff/subin.toml). With
`signoff sim` at one corner each, every figure read the same to all printed
digits, and the time fell as follows:

| Bench, corner | Before | KLU |
|---|---|---|
| ac, ss_hot (three bias points) | 57.8 s | 39.1 s |
| stability, ff_cold | 16.8 s | 10.7 s |
| s11, ss_hot | 32.0 s | 25.1 s |
| cdm, tt | 110.2 s | 90.1 s |
| ramp, ss_hot | 23.3 s | 20.1 s |
| model, tt | 83.2 s | 59.3 s |
| power, tt | 125.9 s | 99.2 s |
| sine, tt (three bias points) | 529 s | 512 s |

The sine bench gains little from KLU because its time is in the device
evaluations at each of its many time points. The model bench's closed-loop
deck keeps the sparse solver: in the first CI run with KLU its swing sweep
at ff_hot met a singular matrix at a PSP noise node, which the bench
rightly treats as a failed run, and with the sparse solver the same deck
runs clean.

Sine. Two periods settle and two periods are recorded on a uniform grid of
0.39 ns (256 points), in place of four and eight periods on 0.195 ns. The
record stays coherent, so the tones stay on exact bins. Variants at tt,
ss_hot and ff_hot, each at 50, 45 and 55 uA (ngspice on the generated decks,
default solver):

| Settling + record, step | CPU per run | Largest change of hd3_dbc, out_vppd, gain |
|---|---|---|
| 4 + 8 periods, 0.195 ns (before) | 197 s | |
| 2 + 2 periods, 0.195 ns | 66 s | 0.017 dB, 0.003 %, 0.00005 |
| 2 + 2 periods, 0.39 ns (kept) | 45 s | 0.025 dB, 0.025 %, 0.00003 |
| 2 + 2 periods, 0.78 ns | 26 s | 0.050 dB, 0.117 %, 0.00009 |
| 1 + 2 periods, 0.39 ns | 35 s | 0.046 dB, 0.025 %, 0.00009 |

At ss_hot with 55 uA, the thinnest HD3 margin, the kept deck reads
-50.525 dBc against -50.500 dBc. One settling period would save another
10 s a run, but it doubles the drift that the new sine_ocm_drift row holds
at ss_hot, so two were kept.

TLP. The run stops at 140 ns, 15 ns after the pulse's fall, with a largest
step of 2 ns in place of 0.5 ns, and the bench stops with an error if any
figure peaks in the last 10 ns of a run. In the 200 ns runs every printed
figure had peaked by 128 ns. Four modes of one corner, run one after
another:

| Variant | ss_hot | ss_cold | Largest change of a printed figure |
|---|---|---|---|
| 200 ns, 0.5 ns, sparse solver (before) | 195 s | 189 s | |
| KLU | 125 s | 128 s | none in the fourth decimal |
| KLU, 140 ns | 108 s | 108 s | none in the fourth decimal |
| KLU, 140 ns, 2 ns (kept) | 81 s | 82 s | +2.0 mV, ND rail at ss_cold |

Over all five corners and four modes the largest changes were 2.9 mV of
lv_stress_v (ff_cold ND) and 2.6 mV of rail voltage, and no pulse_a moved
in the fourth decimal. ND's worst figure sits on the pulse edge, so it
moves with the placement of the time points by a few millivolts.

Start-up and power. The start-up transient takes a largest step of 100 ns
in place of 20 ns, and the power bench averages 0.5 to 1 us of a 1 us run
in 10 ns steps in place of 1 to 2 us in 1 ns steps:

| Bench, corner | Before | Kept | Figure before, after |
|---|---|---|---|
| startup, tt | 44.6 s | 16.8 s | 1.5535 mV, the same |
| startup, ss_hot | 44.3 s | 16.3 s | 4.2765 mV, the same |
| power, tt | 86.3 s | 8.7 s | 2.973648 mW, the same |

A 200 ns largest step in the start-up bench moved ss_hot to 4.2764 mV and
saved little more, so 100 ns was kept.

.ci/run on a clean clone with an empty HOME at 514c991, with every cut
above, the new rows of the bias range and the sine bench's operating point,
took 10 min 23 s on 8 cores and 55 minutes of user and system CPU time.
subin.toml took 574 s of wall time and 2,848 s of CPU time, of which the
three fault reruns took 224 s of wall time. The cell configurations ran one
after another beside it on one core, rail_clamp the longest at 160 s. An
earlier run at 5f86374 took 10 min 35 s and 57 minutes and failed, because
the quarter-width fault's model run met KLU's singular matrix; the only
change since is the model bench's solver, and the datasheet's tables
written from the two runs are the same. On a machine with two cores the same
CPU time would take about 28 minutes of wall time (not run).


## The boosted amplifier

The boosters made the whole input slower to simulate. The stability bench
now runs eight AC sweeps in place of four (the boosters' loops, differential
and common mode), and ngspice solves the operating point again before each
sweep. With the boosters, direct Newton no longer finds the core's
operating point, so ngspice spent its full count of direct iterations
before falling back to gmin stepping, about 380 iterations an operating
point. The model bench's decks and the ac bench carry the same cost, and a
fourth fault (booster_in_ref_exchanged) rebuilds the core and reruns the ac
bench.

.ci/run at dd5c8ce took 16 min 38 s and 71 CPU minutes, with other
simulations of this work running beside it. At db0184e, alone on the
machine, it took 15 min 8 s and 68 CPU minutes: subin.toml 863 s of wall
time (its spec group 432 s, its four fault reruns 431 s, most of them the
quarter-width pair's model runs) and 3,592 s of CPU time, against 574 s and
2,848 s at 514c991.

Two cuts, each compared with the bench before it on the same extracted
netlists (ngspice by hand on the generated decks):

| Cut | Bench, corner | CPU before, after | Figures before, after |
|---|---|---|---|
| sine step 0.78 ns, 128 points, in place of 0.39 ns | sine, tt | 35.4 s, 23.5 s | hd3 -79.24, -79.30 dBc; swing 0.6765, 0.6758 Vppd; gain 2.0134, 2.0133 |
| | sine, ss_hot at 55 uA | 37.5 s, 23.9 s | hd3 -68.82, -68.77 dBc; swing 0.7055, 0.7051 Vppd |
| | sine, ff_hot at 45 uA | 35.3 s, 22.2 s | hd3 -60.59, -60.62 dBc; swing 0.6346, 0.6342 Vppd |
| noopiter: gmin stepping at once | ac, ss_hot | 15.3 s, 10.7 s | bw 371.80 MHz, the same |
| | offset, tt sample 1 | 9.8 s, 7.5 s | offset 10.464 mV, the same |
| | s11, tt | 16.9 s, 13.6 s | the same |
| | startup, tt | 16.3 s, 17.3 s | 3.8828 mV, the same |
| | stability, ss_cold, its first operating point | 2.84 s, 2.33 s of analysis | pm_dm and booster_pm_dm, the same |

The sine step was kept at 0.39 ns while HD3 had 0.5 dB of margin; it now
has 10 dB, and the 0.1 % of swing that the longer step reads low is small
against the swing row's 5.6 % margin at ff_hot with 45 uA. The larger AC
grid of the stability bench is not the cost: 20 points a decade in place
of 40 saved 6 %. The sine step was in place at db0184e.

noopiter went first into the [spice] options of signoff/subin.toml. .ci/run
at 90cfb63 then took 15 min 22 s and 71 CPU minutes, subin.toml 879 s and
3,704 s of CPU time, with every figure the same as at db0184e. Summed over
their runs, the ac, stability, s11 and offset benches took 5 to 20 % less
time than at db0184e, but the tlp, startup, ramp and cdm benches 12 to 27 %
more: their operating points (the
unpowered core, the supply at 0 V) converge by direct Newton, which noopiter
skips. noopiter now stands in the four decks whose operating point needs
the stepping (ac, stability, s11 and offset) and nowhere else.

.ci/run at 29c61f7, on a clean clone with an empty HOME, took 13 min 53 s
and 61 minutes of user and system CPU time, with the same figures:
subin.toml 791 s of wall time (spec 375 s, faults 416 s) and 3,171 s of CPU
time. That is 3 min 30 s and 6 CPU minutes more than the run of 514c991
before the boosters, of which the booster's own configuration takes 16 s.
The rest is the boosted core's slower simulations, the stability bench's
four more sweeps and the fourth fault. The faults' group is the longer half
of the wall time: its four reruns share the cores, and the quarter-width
pair's model reruns at five corners take most of it. noopiter in the model
bench's decks was tried and saved 3 % of its closed-loop deck, with output
files that differ in the last digits, so it was left out.

## Path resistance, both pads and the new clamp

The protection work changed the cost in both directions. The tlp bench runs
eight pulses at each corner in place of four, and the clamp gained a
coupling capacitor, tap columns and an edge row of its own (with an ss_cold
corner) and grew 62.7 um wider, so the clamp's and the core's own
configurations take longer (DRC, extraction and the new row). Against that,
both of the project's command benches now merge the extracted core's equal
sg13_hv fingers into one instance each (benches/fingers.py), which solves the
same circuit: a tlp run takes 3 s in place of 23 s at tt (tlp-bench.md), and
the model bench's closed-loop deck 4 s in place of 76 s (model.md).

| Run | Wall | CPU, user and system | subin.toml wall (spec, faults) | subin.toml CPU | rail_clamp.toml | subin_core.toml |
|---|---|---|---|---|---|---|
| 29c61f7, before this work | 13 min 53 s | 61 min | 791 s (375 s, 416 s) | 3,171 s | 162 s | 137 s |
| e4621d6, path, pads, clamp | 16 min 1 s | 71.6 min | 921 s (434 s, 487 s) | 3,649 s | 266 s | 181 s |
| a19f89c, fingers merged in the model bench | 11 min 29 s | 65.0 min | 646 s (415 s, 230 s) | 3,210 s | 276 s | 182 s |
| 0bcb57a, KLU in the clamp's and the core's configurations | 11 min 9 s | 61.2 min | 629 s (382 s, 246 s) | 3,047 s | 239 s | 163 s |
| bc2fde5, the model's shipped defaults at tt | 11 min 24 s | 61.6 min | 637 s (389 s, 247 s) | 3,086 s | 240 s | 151 s |
| fcd69ce, TopMetal2 spaces (TM2.bR) and their check | 8 min 53 s | 49.0 min | 490 s (317 s, 172 s) | 2,463 s | 191 s | 116 s |

At e4621d6 the faults' group had grown to 487 s, nearly all of it the
quarter-width pair's model reruns, whose closed-loop deck solved every
finger of the protection. With the fingers merged that group takes 230 s,
and the wall time is now set by the spec group. The rail clamp's and the
core's configurations then took KLU for their extracted benches, which
gave the same figures (the clamp's ramp current to seven digits) in 17 to
40 % less time: the edge deck at ss_cold 14.6 s against 9.5 s, the ramp
deck at ss_hot 10.4 s against 8.7 s, the core's AC deck at ss_hot 28.1 s
against 17.0 s of CPU time. Every figure of 0bcb57a is that of a19f89c, the
clamp's ramp current apart, which moved in its seventh digit.

So the whole run is 2 min 44 s shorter than at 29c61f7, with the same CPU
time (61.2 against 61.0 minutes), while the tlp bench does twice the
pulses and the clamp has a row and a corner more.

At bc2fde5 the model bench also runs the tone testbench with the model's
shipped defaults at tt, beside the fitted model's own run. That adds about
37 s of Icarus CPU time (one such run timed by hand) to the tt run and to
the tt rerun of the fault ota_pair_quarter_width_model.

At fcd69ce the layout script of every cell is followed by the TM2.bR
check (layout/tm2_wide_space.py, 0.3 s on the core), and the benches are
those of bc2fde5. subin.toml's two groups and the clamp's and the core's
configurations took 18 to 30 % less wall time than at bc2fde5, and the
whole run 20 % less CPU time. Nothing in the change accounts for that, and
these runs do not show what does.
