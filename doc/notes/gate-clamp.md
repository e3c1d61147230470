# Gate clamp too weak in ND

The first ota had minimum sg13_hv devices (w = 0.3 um) as the gate clamp on
each summing node. In the tlp bench at ss_hot, ND mode, the line node stood
3.6 V below VSS and the clamp let SUMP follow it to 1.31 V below VSS_A,
against the 0.55 V that the ESD budget gives the gate clamp. The lift PMOS
(MLP), whose gate sits near VDD, then saw 2.72 V from gate to drain, over the
specification's 2.5 V. tt read 2.49 V and ss_cold 2.57 V.

Cause: the kit's junction model puts a series resistance of about 5000 l/w
ohm on each instance, so a 0.3 um device carries little current at a useful
drop, and the line node is far below the rail because the pad stages drop
much more than the plan assumed (see esd-protection.md).

Fix: the four clamp devices are now 10 um in two fingers. With
`signoff sim signoff/subin.toml tlp --corner ss_hot` the worst lv stress over
the four modes fell to 2.22 V. The extra junction capacitance on the summing
nodes cost 1 MHz of bandwidth at ss_hot (317 to 316 MHz) and 0.6 degrees of
pm_dm at ff_cold (60.8 to 60.2 degrees), both from the same runs.
