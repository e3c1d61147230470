// Sine record of the model: a differential sine at the pads, sampled every
// SAMPLE_STEPS model steps after settling. Writes "time pad out" rows after a
// header line, as the sine bench does. The parameters come from the
// subin_params.svh found on the include path.
// +frequency=HZ +amplitude=VPPD (at the pads) +periods=N +out=FILE
`timescale 1ps / 1fs
`include "subin_params.svh"

module subin_sine_tb;
  localparam int STEP_PS = 5;
  localparam int SAMPLE_STEPS = 40;
  localparam real SETTLE = 200e-9;
  localparam real PI = 3.14159265358979;

  real padp = 0.6, padn = 0.6, vocm = 0.6;
  real outp, outn;

  subin #(`SUBIN_PARAMS) dut (.padp(padp), .padn(padn), .vocm(vocm), .outp(outp), .outn(outn));

  real frequency, amplitude, t, t0;
  int periods, samples, record, steps_per_period;
  string out_file;

  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude) ||
        !$value$plusargs("periods=%d", periods) || !$value$plusargs("out=%s", out_file))
      $fatal(1, "usage: +frequency=HZ +amplitude=VPPD +periods=N +out=FILE");
    steps_per_period = $rtoi(1e12 / frequency / STEP_PS + 0.5);
    if (steps_per_period * STEP_PS * 1e-12 * frequency != 1.0 || steps_per_period % SAMPLE_STEPS != 0)
      $fatal(1, "%g Hz is not a whole number of %0d-step samples", frequency, SAMPLE_STEPS);
    record = $fopen(out_file, "w");
    if (record == 0) $fatal(1, "cannot open %s", out_file);
    $fwrite(record, "time pad out\n");

    t0 = $ceil(SETTLE * frequency) / frequency;
    samples = periods * steps_per_period / SAMPLE_STEPS;
    t = 0.0;
    while (samples > 0) begin
      padp = 0.6 + 0.25 * amplitude * $sin(2.0 * PI * frequency * t);
      padn = 0.6 - 0.25 * amplitude * $sin(2.0 * PI * frequency * t);
      if (t >= t0 - 1e-15 && ($rtoi((t - t0) / (STEP_PS * 1e-12) + 0.5) % SAMPLE_STEPS) == 0) begin
        if (outp != outp || outn != outn) $fatal(1, "non-finite output at %g s", t);
        $fwrite(record, "%.6e %.9e %.9e\n", t, padp - padn, outp - outn);
        samples--;
      end
      #(STEP_PS);
      t += STEP_PS * 1e-12;
    end
    $fclose(record);
    $finish;
  end
endmodule
