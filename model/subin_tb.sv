// Self-checking testbench of the SUBIN model at its default (tt) parameters.
// The gain, the -3 dB frequency, the clipping levels and the common mode are
// compared with the half-circuit equations solved here in closed form, and
// every output sample must be finite.
`timescale 1ps / 1fs

module subin_tb;
  localparam int STEP_PS = 5;
  localparam real PI = 3.14159265358979;

  real padp = 0.6, padn = 0.6, vocm = 0.6;
  real outp, outn;
  int failures = 0;

  subin dut (.padp(padp), .padn(padn), .vocm(vocm), .outp(outp), .outn(outn));

  // every sample finite and within reason
  always #(STEP_PS) begin
    if (outp != outp || outn != outn || outp > 10.0 || outp < -10.0 || outn > 10.0 || outn < -10.0)
      $fatal(1, "non-finite output at %0t: outp %g outn %g", $time, outp, outn);
  end

  // complex arithmetic on (re, im) pairs
  task automatic mul(input real ar, input real ai, input real br, input real bi, output real r, output real i);
    r = ar * br - ai * bi;
    i = ar * bi + ai * br;
  endtask

  task automatic div(input real ar, input real ai, input real br, input real bi, output real r, output real i);
    real d;
    d = br * br + bi * bi;
    r = (ar * br + ai * bi) / d;
    i = (ai * br - ar * bi) / d;
  endtask

  // (OUTP - OUTN)/(PADP - PADN) of the half circuit at frequency f
  task automatic response(input real f, output real re, output real im);
    real w, zr, zi, line_r, line_i, g_r, g_i, k_r, k_i, kf_r, kf_i, s_r, s_i;
    w = 2.0 * PI * f;

    // line: Vline/Vpad = 1/(1 + Zl Yline)
    mul(dut.line_r, w * dut.line_l, dut.line_g, w * dut.line_c, zr, zi);
    div(1.0, 0.0, 1.0 + zr, zi, line_r, line_i);

    // output node: Vo = k Vs, k = (Yfb - gm/(1 + jw tau))/(Yout + Yfb)
    div(dut.gm, 0.0, 1.0, w * dut.gm_tau, g_r, g_i);
    div(1.0 / dut.r_fb - g_r, w * dut.c_fb - g_i,
        1.0 / dut.r_out + 1.0 / dut.r_fb, w * (dut.c_out + dut.c_fb), k_r, k_i);

    // summing node: Vline/Rin = Vs (1/Rin + Yfb + Ysum - k Yfb)
    mul(k_r, k_i, 1.0 / dut.r_fb, w * dut.c_fb, kf_r, kf_i);
    div(line_r / dut.r_in, line_i / dut.r_in,
        1.0 / dut.r_in + 1.0 / dut.r_fb + dut.g_sum - kf_r, w * (dut.c_fb + dut.c_sum) - kf_i, s_r, s_i);

    // output difference is -Vo
    mul(-k_r, -k_i, s_r, s_i, re, im);
  endtask

  task automatic magnitude(input real f, output real value);
    real re, im;
    response(f, re, im);
    value = $sqrt(re * re + im * im);
  endtask

  task automatic equation_bandwidth(output real frequency);
    real low, high, middle, level, half_power;
    magnitude(1e6, level);
    half_power = level / $sqrt(2.0);
    low = 1e6;
    high = 1e10;
    repeat (60) begin
      middle = $sqrt(low * high);
      magnitude(middle, level);
      if (level > half_power) low = middle;
      else high = middle;
    end
    frequency = low;
  endtask

  function automatic real clipped(input real level, input real middle);
    real swing, room;
    swing = level - middle;
    room = (swing >= 0.0) ? dut.out_high - middle : middle - dut.out_low;
    return middle + swing / ((1.0 + (((swing < 0.0) ? -swing : swing) / room) ** dut.knee) ** (1.0 / dut.knee));
  endfunction

  task automatic check(input string what, input real value, input real expected, input real tolerance);
    real error;
    error = value - expected;
    if (error < 0.0) error = -error;
    if (!(error <= tolerance)) begin
      $display("FAIL %s: %g, expected %g within %g", what, value, expected, tolerance);
      failures++;
    end else
      $display("pass %s: %g (expected %g)", what, value, expected);
  endtask

  task automatic hold_input(input real differential, input real time_ns);
    padp = 0.6 + 0.5 * differential;
    padn = 0.6 - 0.5 * differential;
    #(time_ns * 1000.0);
  endtask

  // amplitude of out/pad for a tone, demodulated over whole periods after settling
  task automatic tone_gain(input real f, output real gain);
    real t, phase, in_i, in_q, out_i, out_q, stop;
    in_i = 0.0; in_q = 0.0; out_i = 0.0; out_q = 0.0;
    stop = 20e-9 + $ceil(40e-9 * f) / f;
    t = 0.0;
    while (t < stop) begin
      phase = 2.0 * PI * f * t;
      padp = 0.6 + 5e-3 * $sin(phase);
      padn = 0.6 - 5e-3 * $sin(phase);
      #(STEP_PS);
      t += STEP_PS * 1e-12;
      if (t > 20e-9) begin
        in_i += (padp - padn) * $cos(phase);
        in_q += (padp - padn) * $sin(phase);
        out_i += (outp - outn) * $cos(phase);
        out_q += (outp - outn) * $sin(phase);
      end
    end
    gain = $sqrt((out_i * out_i + out_q * out_q) / (in_i * in_i + in_q * in_q));
  endtask

  real gain_dc, imaginary, bandwidth, measured, expected, middle, linear;

  initial begin
    // common mode at rest, and after a step of VOCM
    #(20 * 1000);
    check("output common mode at rest (V)", 0.5 * (outp + outn), vocm + dut.cm_offset, 1e-4);
    vocm = 0.65;
    #(20 * dut.cm_tau * 1e12);
    check("output common mode after a VOCM step (V)", 0.5 * (outp + outn), vocm + dut.cm_offset, 1e-4);
    vocm = 0.6;
    #(20 * dut.cm_tau * 1e12);

    // gain: a small DC input against the equations at 1 MHz
    response(1e6, gain_dc, imaginary);
    hold_input(20e-3, 50.0);
    check("differential gain", (outp - outn) / (padp - padn), gain_dc, 2e-3 * gain_dc);
    if (gain_dc < 1.9 || gain_dc > 2.1) begin
      $display("FAIL default parameters give a gain of %g", gain_dc);
      failures++;
    end

    // -3 dB frequency: the model's tones against the equations
    equation_bandwidth(bandwidth);
    tone_gain(bandwidth, measured);
    check("gain at the equations' -3 dB frequency, relative", measured / gain_dc, 1.0 / $sqrt(2.0), 0.01);
    tone_gain(0.5 * bandwidth, measured);
    magnitude(0.5 * bandwidth, expected);
    check("gain at half that frequency", measured, expected, 0.01 * gain_dc);
    tone_gain(2.0 * bandwidth, measured);
    magnitude(2.0 * bandwidth, expected);
    check("gain at twice that frequency", measured, expected, 0.01 * gain_dc);
    $display("equations' bandwidth %.1f MHz", bandwidth / 1e6);

    // clipping: the linear output through the limit, then far beyond it
    middle = vocm + dut.cm_offset;
    hold_input(0.3, 50.0);
    linear = middle + 0.5 * gain_dc * 0.3;
    check("OUTP near its limit (V)", outp, clipped(linear, middle), 2e-3);
    hold_input(1.5, 50.0);
    check("OUTP far beyond its limit (V)", outp, dut.out_high, 0.02 * (dut.out_high - middle));
    check("OUTN far beyond its limit (V)", outn, dut.out_low, 0.02 * (middle - dut.out_low));
    if (outp > dut.out_high || outn < dut.out_low) begin
      $display("FAIL outputs beyond the clipping levels: %g %g", outp, outn);
      failures++;
    end
    hold_input(-1.5, 50.0);
    check("OUTN far beyond its limit, other sign (V)", outn, dut.out_high, 0.02 * (dut.out_high - middle));

    if (failures) $fatal(1, "%0d checks failed", failures);
    $display("PASS subin model");
    $finish;
  end
endmodule
