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

The sine bench (15 runs, the largest share) was left alone, because its
step sets the accuracy of the HD3 figure, which has 0.5 dB of margin at
ss_hot with 55 uA.

.ci/run on a clean clone at 7efbd5a, with both fixes, took 17 min 34 s
(104 CPU minutes): subin.toml 1,013 s, of which 95 s were the fault reruns.
Every figure in the README's table, which came from the run of 150575f,
read the same in this run to the digits shown there.

The model bench added five command runs (three small decks, the closed loop
on the extracted core and about 20 s of Icarus each, roughly 6 CPU minutes),
and the second fault entry of the quarter-width pair reruns the model bench
at the five corners. .ci/run at 8d037da took 17 min 4 s and at c81f3d6
17 min 31 s (subin.toml 991 s and 1,016 s, faults 209 s and 210 s).
