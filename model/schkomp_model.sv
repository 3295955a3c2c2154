`timescale 1ns / 1ps

// Real-number model of schkomp. Voltages are taken against vref. With ideal
// integrators the closed loop at any tap reads
//   H(s) = -4 omegaT (s + omegaz) / (s^2 + omegaT s + omegaT omegaz)
// with omegaT = omega2 / 5, omegaz = a omega1, a = alpha / 11 and
// r = omegaz / omegaT. Each amplifier here is
//   A(s) = omega / (s + omega / gain) * (1 + s / zero) / (1 + s / pole)
// with its slew limit, and the tap and the summing node each add a pole.
module schkomp_model #(
  // amplifiers: gain-bandwidth, second pole and zero in rad/s, dc gain, slew in V/s
  parameter real omega1 = 7.3e7,
  parameter real omega2 = 9.7e8,
  parameter real gain1 = 77.0,
  parameter real gain2 = 150.0,
  parameter real pole1 = 1.2e9,
  parameter real zero1 = 3.5e8,
  parameter real pole2 = 4.7e8,
  parameter real zero2 = 7.1e8,
  parameter real slew1 = 2.0e7,
  parameter real slew2 = 2.0e8,

  // feedback network and tap
  parameter real pole_sum = 2.6e9,
  parameter real pole_tap = 2.7e9,
  parameter real rf_over_rin = 4.0,
  parameter real rclamp_over_rin = 0.14,

  // wake: bias start to 2 % of its current, and each amplifier's output kick when enabled
  parameter real bias_start = 40e-9,
  parameter real kick1 = 0.0,
  parameter real kick2 = 0.0,

  // a rising output lifts a2's bias gate through its output source's gate-drain capacitance,
  // so a2's current falls by droop2 per volt of rise and recovers through the enable switch
  // with droop_tau (s)
  parameter real droop2 = 0.0,
  parameter real droop_tau = 150e-9,

  // integration step in ns
  parameter real step = 0.01
) (
  input  logic        en_bias,
  input  logic        en_amp,
  input  logic        clamp,
  input  logic [11:1] sel,
  input  real         vin,
  input  real         vref,
  output real         vout,
  output logic        sel_err
);

  // closed-loop terms of the selected tap
  real a, omegaT, omegaz, r;

  // states against vref: integrators, their lags, tap, summing node; v1 and y are the outputs
  real x1 = 0.0, x2 = 0.0, w1 = 0.0, w2 = 0.0, vtap = 0.0, s = 0.0;
  real v1 = 0.0, y = 0.0;
  real bias = 0.0;
  real droop = 0.0, y_last = 0.0;
  logic running = 1'b0;

  // alpha decode; no tap or two taps leave a at zero and raise sel_err
  always @(sel) begin
    sel_err = $countones(sel) != 1;
    a = 0.0;
    for (int code = 1; code <= 11; code++)
      if (sel[code] && !sel_err) a = code / 11.0;
    omegaT = omega2 / 5.0;
    omegaz = a * omega1;
    r = omegaz / omegaT;
  end

  function automatic real lag(input real pole);
    return 1.0 - $exp(-pole * step * 1e-9);
  endfunction

  function automatic real limit(input real rate, input real bound);
    if (rate > bound) return bound;
    if (rate < -bound) return -bound;
    return rate;
  endfunction

  real dt;
  real u, g_feedback, g_total, target, rate, rise;

  initial begin
    dt = step * 1e-9;
    vout = vref;
  end

  always #(step) begin
    u = vin - vref;

    // bias, first order to 2 % in bias_start
    if (en_bias) bias = bias + (1.0 - bias) * (1.0 - $exp(-dt * $ln(50.0) / bias_start));
    else         bias = 0.0;

    // summing node: rin from vin, rf from vout, the clamp gate across rf
    g_feedback = 1.0 / rf_over_rin + (clamp ? 1.0 / rclamp_over_rin : 0.0);
    g_total = 1.0 + g_feedback;
    target = (u + g_feedback * y) / g_total;
    s = s + (target - s) * lag(pole_sum * g_total / (1.0 + 1.0 / rf_over_rin));

    if (en_amp && en_bias) begin
      // The Miller capacitor holds its power-down charge while the second-stage gate rises
      // to its operating point, so the output jumps by that much when the amplifier starts.
      if (!running) begin
        x1 = kick1;
        w1 = kick1;
        x2 = y + kick2;
        w2 = x2;
        running = 1'b1;
      end

      // gain-bandwidth and slew follow the bias current
      rate = bias * (omega1 * (0.0 - s) - omega1 / gain1 * x1);
      x1 = x1 + limit(rate, bias * slew1) * dt;
      w1 = w1 + (x1 - w1) * lag(pole1);
      v1 = pole1 / zero1 * x1 + (1.0 - pole1 / zero1) * w1;
      vtap = vtap + (a * v1 - vtap) * lag(pole_tap);
      rate = bias * (1.0 - droop) * (omega2 * (vtap - s) - omega2 / gain2 * x2);
      x2 = x2 + limit(rate, bias * (1.0 - droop) * slew2) * dt;
      w2 = w2 + (x2 - w2) * lag(pole2);
      y = pole2 / zero2 * x2 + (1.0 - pole2 / zero2) * w2;

      // Only a rise is counted, because the release step rises and the release deck measures
      // nothing else.
      rise = y > y_last ? y - y_last : 0.0;
      droop = droop * $exp(-dt / droop_tau) + droop2 * rise;
      if (droop > 0.9) droop = 0.9;
    end else begin
      running = 1'b0;
      droop = 0.0;

      // outputs off: the ladder pulls v1 to vref, and rf with rin pull vout to vin
      x1 = 0.0;
      w1 = 0.0;
      v1 = 0.0;
      vtap = 0.0;
      x2 = u;
      w2 = u;
      y = u;
    end

    y_last = y;
    vout = vref + y;
  end

endmodule
