# bandwidth_ibias, attempt 2

Change: Cf of 4.8 um in place of 4.5 um.

Result: 284.7 MHz at ss_hot with IBIAS at 45 uA (ac bench), pm_dm 57.3 degrees at ff_cold. Not kept.

Recorded in doc/notes/amplifier-design.md, section "Second cut: bias range, HD3 and the drawn layout", attempts on the extracted layout.
