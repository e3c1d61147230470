# Real-number model

model/subin.sv models the pads-to-outputs path as the half circuit of the
inverting amplifier, written with differential voltages and per-side element
values. It has five differential states (the inductor current, the line
voltage, the summing node, the lagged gate drive of the transconductor and
the output) and one common-mode state, and it steps every 5 ps with Heun's
method. The summing and output nodes are coupled through Cf, so their two
KCL sums are solved together for the derivatives.

| Part | Equation | Parameters |
|---|---|---|
| line | L di/dt = v_pad - v_line - R i, C dv_line/dt = i - G v_line | line_l, line_r, line_g, line_c |
| summing node | KCL with Rin to the line, Rf and Cf to the output, g_sum and c_sum to ground | r_in, r_fb, c_fb, c_sum, g_sum |
| transconductor | i = -I tanh(gm v_g / I), tau dv_g/dt = v_sum - v_g | gm, gm_limit, gm_tau |
| output node | KCL with the transconductor, r_out, g_out3 v^3, c_out and the feedback | r_out, g_out3, c_out |
| outputs | common mode plus or minus half the difference, each through a smooth limit | out_high, out_low, knee |
| common mode | first-order lag towards VOCM plus an offset | cm_tau, cm_offset |

## Where the parameters come from

The model bench (benches/model.py, the `model` command bench of
signoff/subin.toml) runs three decks at each corner on the extracted
netlists:

- The ota, the cmfb and the feedback network as leaves, with the loop opened
  in AC only: each break is a 1 kH inductor for the DC and each port reaches
  AC ground through a 0 V probe source and 1 F. Five AC runs give the ota's
  short-circuit transconductance and input admittance, its output admittance
  (the 0.5 pF load, the cmfb and the core's output wiring included), and the
  network's admittances from the line, the output and the summing node. The
  core's wiring between the leaves is added as lumped loads to ground (5 fF
  on each summing node and 24 fF on each output, couplings included). The
  stability bench now places the couplings between their nets; the fit keeps
  the lumped loads, whose error is well inside the model_bandwidth limit.
- The same ota with its outputs held at the operating point: the
  short-circuit current against a gate sweep of +/-0.4 V (gm_limit, a least-
  squares tanh up to 70 % of the largest current) and the output current
  against an output sweep of +/-0.5 V (g_out3, the cubic of an odd fit
  within +/-0.35 V).
- The whole input with the extracted core, as in the ac bench: the
  closed-loop response, the inductor current and the line voltage (line
  parameters), VOCM to the output common mode, and a DC sweep of the source
  from -1.8 to 1.8 V (the pads reach +/-0.9 V) for the clipping levels.
  The extracted core holds 2,260 sg13_hv fingers of the protection, so the
  bench first merges equal fingers on the same nodes into one instance with
  m (benches/fingers.py), as the tlp bench does. At tt this deck then takes
  4.0 s of CPU time in place of 76.4 s. Its AC results agree to 1e-8
  relative and its swing sweep to 0.2 nV, and the bench printed the same
  lines at tt as before, every digit.

Capacitances and the transconductor's lag are least-squares fits of the
imaginary parts from 10 MHz to 1 GHz (2 GHz for the lag). The model is then
run in Icarus on the AC grid's own frequencies (model/subin_tones_tb.sv),
and the same -3 dB routine measures both responses.

## Results

At tt, in the CI run of bc2fde5 (extracted netlists), the fit gives gm
8.63 mS, gm_limit 823 uA, r_out 46.4 kohm, c_out 806 fF, c_sum 202 fF and
output limits of 0.055 and 1.148 V. The model's bandwidth is 430.1 MHz
against 445.3 MHz for the transistors (3.40 %), and the gains agree to four
digits (2.021). Over the five corners the error is 0.42 to 3.65 %, with
the model always below. The fit takes the leaves with the core's wiring as
lumped loads to ground, while the transistors' figure comes from the
extracted core as a whole. We kept that because the error is well inside
the 10 %.

model/subin.sv's defaults are that tt fit, every parameter to the digits
that the bench writes to subin_params.svh. At tt the bench also runs the
tone testbench with model/defaults, whose SUBIN_PARAMS is empty, so the
model as a user instantiates it is compared with the transistors too
(row model_defaults). It gives the fitted model's response exactly.

## Design failures

**Swing sweep too narrow.** The first DC sweep drove the source to +/-0.9 V,
which puts only +/-0.46 V on the pads (the source and the termination halve
it), so the outputs barely reached their limits and the fit would have
taken the sweep's end as the clipping level. Fix: the sweep goes to
+/-1.8 V, and the outputs then flatten at 0.064 and 1.127 V at tt.

**Common-mode lag from a one-pole fit.** The response from VOCM to the
output common mode falls to 0.82 by 10 MHz and then to zero in a second
step, so a least-squares one-pole fit gave a negative time constant. Fix:
cm_tau is taken from the response's -3 dB frequency (76 MHz at tt).

**HD3 from a linear amplifier with a limiter.** With a linear
transconductor and only the output limiter, the model gave -91 dBc at
0.63 Vppd and 20 MHz where the extracted core gives -67 dBc at tt. A tanh
transconductor alone moved it little, because the ota's input swing is
small inside the loop. The output sweep showed the cause: the ota's output
resistance falls from 27.6 to 26.4 kohm over +/-0.3 V of differential swing,
and that cubic current meets only the closed loop's output impedance
(1/(gm beta), about 0.5 kohm). Fix: the g_out3 v^3 term, which brings the
model to -70.7 dBc at 0.6 Vppd (doc/model/hd3_swing.md).

**Shipped defaults from the first fit.** The defaults of model/subin.sv
were written from the first fit, before the boosted PMOS cascodes (gm
6.35 mS, r_out 27.7 kohm, output limits 0.064 and 1.127 V), and were not
renewed when the amplifier changed. The model bench fitted and compared
only each corner's own parameters, and `make model-test` checks the model
against its own equations, so nothing held the defaults against the
transistors. A chip-level user instantiating subin as shipped got
390.4 MHz at tt, 12.3 % under the extracted core, against the
specification's 10 %. Fix: the bench runs the tone testbench
with model/defaults at tt and the row model_defaults holds that error at
10 % or less. It failed on the old defaults (signoff sim of the model
bench at 087d539). The defaults were then set to the tt fit, and the row
passed (signoff sim at c65034f). When the transistors or the fit
change, the defaults must be renewed from the tt subin_params.svh of a run.
