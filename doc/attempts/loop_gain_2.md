# loop_gain, attempt 2

Change: NMOS cascodes at L = 0.3 um and an input pair of 66 um.

Result: 22.8 dB at ss_hot, with pm_dm at 60.8 degrees at ff_cold (stability bench). Kept.

Recorded in doc/notes/amplifier-design.md, section "Low-frequency loop gain".
