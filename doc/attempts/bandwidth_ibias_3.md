# bandwidth_ibias, attempt 3

Change: folding sources of 330 um (1.1 mA).

Result: 297.8 MHz at ss_hot with IBIAS at 45 uA (ac bench), pm_dm 56.9 degrees at ff_cold. Kept. With the ESD stages narrowed to their capacitance shares the row reads 297.3 MHz in the CI runs of commits 7efbd5a and 8d037da.

Analysis: Cf trades pm_dm at ff_cold straight against this row, and more folding current costs HD3 at the top of the bias range, so the two rows cannot both close with this amplifier.

Recorded in doc/notes/amplifier-design.md, section "Second cut: bias range, HD3 and the drawn layout", attempts on the extracted layout.
