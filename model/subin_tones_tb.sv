// Small-signal response of the model, one tone at a time: the pad difference
// and the output difference are demodulated over whole periods, and each
// line of the output file is "frequency re im" of out/pad.
// +tones=FILE lists the frequencies in Hz, +out=FILE receives the response.
// The parameters come from `include "subin_params.svh", which defines
// SUBIN_PARAMS (written by benches/model.py for its corner).
`timescale 1ps / 1fs
`include "subin_params.svh"

module subin_tones_tb;
  localparam real AMPLITUDE = 10e-3;    // V differential, far from clipping
  localparam real PAD_CM = 0.6;
  localparam real VOCM = 0.6;
  localparam real SETTLE = 30e-9;
  localparam real WINDOW = 30e-9;
  localparam int STEP_PS = 5;

  real padp = PAD_CM, padn = PAD_CM, vocm = VOCM;
  real outp, outn;

  subin #(`SUBIN_PARAMS) dut (.padp(padp), .padn(padn), .vocm(vocm), .outp(outp), .outn(outn));

  real freq, t, phase, pad_d, out_d, settle, stop;
  real in_i, in_q, out_i, out_q, response_re, response_im, magnitude;
  int periods, tones, result, count;
  string tones_file, out_file;

  initial begin
    if (!$value$plusargs("tones=%s", tones_file) || !$value$plusargs("out=%s", out_file))
      $fatal(1, "usage: +tones=FILE +out=FILE");
    tones = $fopen(tones_file, "r");
    if (tones == 0) $fatal(1, "cannot open %s", tones_file);
    result = $fopen(out_file, "w");
    if (result == 0) $fatal(1, "cannot open %s", out_file);

    count = 0;
    while ($fscanf(tones, "%f\n", freq) == 1) begin
      if (!(freq > 0.0)) $fatal(1, "bad frequency %g", freq);
      periods = $rtoi($ceil(WINDOW * freq));
      settle = (SETTLE > 1.0 / freq) ? SETTLE : 1.0 / freq;
      stop = settle + periods / freq;
      in_i = 0.0; in_q = 0.0; out_i = 0.0; out_q = 0.0;

      // one sample per model step, from the tone's own start
      t = 0.0;
      while (t < stop) begin
        phase = 2.0 * 3.14159265358979 * freq * t;
        padp = PAD_CM + 0.5 * AMPLITUDE * $sin(phase);
        padn = PAD_CM - 0.5 * AMPLITUDE * $sin(phase);
        #(STEP_PS);
        t += STEP_PS * 1e-12;
        if (t > settle) begin
          pad_d = padp - padn;
          out_d = outp - outn;
          in_i += pad_d * $cos(phase);
          in_q += pad_d * $sin(phase);
          out_i += out_d * $cos(phase);
          out_q += out_d * $sin(phase);
        end
      end

      // out/pad as complex numbers on the (sin, cos) basis
      magnitude = in_q * in_q + in_i * in_i;
      response_re = (out_q * in_q + out_i * in_i) / magnitude;
      response_im = (out_i * in_q - out_q * in_i) / magnitude;
      if (response_re != response_re || response_im != response_im)
        $fatal(1, "non-finite response at %g Hz", freq);
      $fwrite(result, "%.9e %.9e %.9e\n", freq, response_re, response_im);
      count++;
    end
    $fclose(tones);
    $fclose(result);
    if (count == 0) $fatal(1, "no tones in %s", tones_file);
    $finish;
  end
endmodule
