# loop_gain, attempt 3

Change: input pair of 72 um.

Result: 23.1 dB at ss_hot, with pm_dm down to 59.2 degrees at ff_cold (stability bench). Not kept.

Recorded in doc/notes/amplifier-design.md, section "Low-frequency loop gain".
