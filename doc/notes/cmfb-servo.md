# cmfb servo: residual error and supply steps

The integrating servo that the first cut added to cmfb was reviewed as a
change to the planned architecture. Two faults were shown with simulations of
the schematic netlists.

**Residual common-mode error.** The servo pair and its mirror have a DC gain
of only 17 to 27, and the trim device PTR (5 um at L = 0.3 um) ran at a
current density far from the mirror diode PSD. SRV therefore sat 90 to
160 mV away from the diode, and the output common mode stayed 4.5 to 7.6 mV
under VOCM at the five corners (9.3 mV at ff, 85 C, 1.08 V). With mismatch
the worst of 30 samples reached 19 mV, close to the startup row's 20 mV.
Fix: PTR is 5 um at L = 1 um, at PSD's current density. The startup bench now
reads 0.1 to 0.6 mV at the five corners, and the new project row offset_ocm
holds the output common mode of every mismatch sample within 20 mV of VOCM
(worst sample 0.611 V at tt).

**Supply steps.** The 2 pF integrator capacitor returned to VSS while PTR's
source sits on VDD, so a 20 mV VDD step with a 1 ns edge moved the output
common mode by 19 mV at tt for 100 to 300 ns. Fix: the capacitor returns to
VDD, which left under 3 mV for the same step in the review's own deck.

Cost: with the output common mode now at VOCM, the positive output peak
leaves the PMOS cascodes less room at ss_hot, and HD3 there moved from
-52.0 to -50.9 dBc (limit -50). The bandwidth at ss_hot moved from 316.0 to
315.7 MHz and pm_cm at ff_cold from 97.1 to 98.4 degrees. These figures are
from `signoff run signoff/subin.toml` before and after the change.
