# loop_gain, attempt 1

Change: folding sources of 300 um at L = 0.3 um on a replica bias, cascodes of 120 um.

Result: 22.2 dB at ss_hot and 24.1 dB at tt against the project's 26 dB (stability bench).

Recorded in doc/notes/amplifier-design.md, section "Low-frequency loop gain".
