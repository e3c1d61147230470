// SUBIN real-number model: pads to outputs, differential path and output common mode.
//
// The pads drive the line through the series inductor, and the line feeds the
// inverting amplifier through Rin. The ota is a transconductor that saturates
// as a tanh, lags by the folding node, and has an output conductance that
// rises with the swing and an output capacitance; Rf with Cf across it closes
// the loop. Every equation below is the
// half circuit written with differential voltages and per-side element
// values. The outputs clip smoothly at the levels of the output stage, and
// their common mode follows VOCM through the common-mode loop's own pole.
// The defaults are the tt corner as benches/model.py fitted it to the
// transistors (extracted leaves and core); the bench fits every corner.
`timescale 1ps / 1fs

module subin #(
  // line: series inductor and the shunt admittance at LINEP/LINEN
  parameter real line_l = 2.500000e-09,    // H
  parameter real line_r = 1.570796e+00,    // ohm, inductor loss
  parameter real line_g = 2.003568e-02,    // S, termination and amplifier input
  parameter real line_c = 3.638402e-13,    // F, line stage and wiring

  // feedback network, per side
  parameter real r_in = 3.923764e+03,      // ohm, LINE to SUM
  parameter real r_fb = 8.632306e+03,      // ohm, SUM to OUT
  parameter real c_fb = 3.459427e-14,      // F, across r_fb

  // summing node: ota input, lift and wiring
  parameter real c_sum = 2.017525e-13,     // F
  parameter real g_sum = 2.638099e-05,     // S

  // ota
  parameter real gm = 8.631419e-03,        // S, per side for a differential input
  parameter real gm_limit = 8.232947e-04,  // A, current at which gm saturates
  parameter real gm_tau = 1.352998e-10,    // s, folding-node lag of gm
  parameter real r_out = 4.642924e+04,     // ohm
  parameter real g_out3 = 8.548352e-06,    // A/V^3, output conductance rising with swing
  parameter real c_out = 8.055616e-13,     // F, with the 0.5 pF load

  // output stage limits and common mode
  parameter real out_high = 1.148410e+00,  // V, per output
  parameter real out_low = 5.529482e-02,   // V, per output
  parameter real knee = 7.250000e+00,      // sharpness of the clipping
  parameter real cm_offset = 3.882790e-03, // V, output common mode less VOCM
  parameter real cm_tau = 1.221311e-09     // s, common-mode loop
) (
  input  real padp,
  input  real padn,
  input  real vocm,
  output real outp,
  output real outn
);

  // 5 ps steps: 100 per period at 2 GHz, with the second-order update below
  localparam int STEP_PS = 5;
  localparam real DT = STEP_PS * 1e-12;

  // states, all differential except the common mode
  real line_i = 0.0;    // inductor current, P less N
  real line_v = 0.0;    // LINEP - LINEN
  real sum_v = 0.0;     // SUMP - SUMN
  real gate_v = 0.0;    // sum_v after the folding-node lag
  real fb_v = 0.0;      // OUTN - OUTP, the output that SUMP sees through Rf
  real cm_v;            // output common mode

  initial begin
    cm_v = vocm + cm_offset;
    outp = cm_v;
    outn = cm_v;
  end

  // Kirchhoff's laws of the half circuit: derivatives of the five states.
  // Cf couples the summing and output nodes, so their two current sums are
  // solved together for dv/dt.
  task automatic slopes(input real pad_v, input real i_l, input real v_l, input real v_s,
                        input real v_g, input real v_o,
                        output real di_l, output real dv_l, output real dv_s,
                        output real dv_g, output real dv_o);
    real i_sum, i_out, det;
    di_l = (pad_v - v_l - line_r * i_l) / line_l;
    dv_l = (i_l - line_g * v_l) / line_c;
    dv_g = (v_s - v_g) / gm_tau;

    i_sum = (v_l - v_s) / r_in + (v_o - v_s) / r_fb - g_sum * v_s;
    i_out = -gm_limit * $tanh(gm * v_g / gm_limit) - v_o / r_out - g_out3 * v_o * v_o * v_o
            + (v_s - v_o) / r_fb;
    det = c_sum * c_out + c_fb * (c_sum + c_out);
    dv_s = ((c_out + c_fb) * i_sum + c_fb * i_out) / det;
    dv_o = (c_fb * i_sum + (c_sum + c_fb) * i_out) / det;
  endtask

  // smooth limit of one output about the common mode
  function automatic real clip(input real v, input real mid);
    real swing, room;
    swing = v - mid;
    room = (swing >= 0.0) ? out_high - mid : mid - out_low;
    if (room <= 0.0) return mid;
    return mid + swing / ((1.0 + (((swing < 0.0) ? -swing : swing) / room) ** knee) ** (1.0 / knee));
  endfunction

  // Heun's method on the differential states, Euler on the common mode
  always #(STEP_PS) begin
    real pad_v, k1[5], k2[5], x[5];
    pad_v = padp - padn;
    slopes(pad_v, line_i, line_v, sum_v, gate_v, fb_v, k1[0], k1[1], k1[2], k1[3], k1[4]);
    x[0] = line_i + DT * k1[0];
    x[1] = line_v + DT * k1[1];
    x[2] = sum_v + DT * k1[2];
    x[3] = gate_v + DT * k1[3];
    x[4] = fb_v + DT * k1[4];
    slopes(pad_v, x[0], x[1], x[2], x[3], x[4], k2[0], k2[1], k2[2], k2[3], k2[4]);
    line_i += 0.5 * DT * (k1[0] + k2[0]);
    line_v += 0.5 * DT * (k1[1] + k2[1]);
    sum_v += 0.5 * DT * (k1[2] + k2[2]);
    gate_v += 0.5 * DT * (k1[3] + k2[3]);
    fb_v += 0.5 * DT * (k1[4] + k2[4]);

    cm_v += DT * (vocm + cm_offset - cm_v) / cm_tau;
    outp = clip(cm_v - 0.5 * fb_v, cm_v);
    outn = clip(cm_v + 0.5 * fb_v, cm_v);
  end

endmodule
