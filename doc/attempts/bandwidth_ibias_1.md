# bandwidth_ibias, attempt 1

Change: first drawn sizes, on the extracted layout.

Result: 297.0 MHz at ss_hot with IBIAS at 45 uA against 300 (ac bench), with pm_dm at 54.3 degrees at ff_cold. Not kept.

Recorded in doc/notes/amplifier-design.md, section "Second cut: bias range, HD3 and the drawn layout", attempts on the extracted layout.
