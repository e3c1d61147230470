# loop_gain, attempt 5

Change: folding sources of 330 um (1.1 mA), on the extracted layout.

Result: 22.1 dB at ss_hot and 25.1 dB at ff_cold in the CI run of commit 7efbd5a (extracted leaves), and the same in the CI run of commit 8d037da. Kept.

Analysis: the sg13_lv PMOS folding sources keep a gds of about 0.6 mS or more at 1.1 mA with 0.2 to 0.25 V across them, even at 600 um and L = 0.5 um, so the ota's output resistance stays at 17 to 25 kohm. A fast gain-boosting amplifier on each PMOS cascode would meet the row; it is not part of this design.

Recorded in doc/notes/amplifier-design.md, sections "Low-frequency loop gain" and "Second cut: bias range, HD3 and the drawn layout".
