# loop_gain, attempt 4

Change: folding sources of 400 um at L = 0.4 um.

Result: 22.9 dB at ss_hot, with pm_dm at 59.3 degrees at ff_cold (stability bench). Not kept.

Recorded in doc/notes/amplifier-design.md, section "Low-frequency loop gain".
