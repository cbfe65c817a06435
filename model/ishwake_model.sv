// Ishwake real-number model of the modulator loop
//
// The loop is modelled in differential volts and amperes, in the circuit's own
// elements. At every rising clock edge we advance both integrators over the
// clock period just ended, in 32 sub-steps, each an exact exponential update of
// an active-RC integrator around a single-pole OTA. The comparator then decides
// on the second integrator's output, and the bit is retimed on the falling edge
// to drive both DACs and dout.

module ishwake_model (
    input logic clk,
    input logic pd,
    input real vin,
    output logic dout
);

  timeunit 1ps;
  timeprecision 1ps;

  localparam int Steps = 32;
  localparam int FlickerSources = 12;
  localparam real Pi = 3.14159265358979323846;

  // loop elements at the corner
  real t_clk_s = 31.25e-9;
  real rin_ohm = 10.0e3;
  real c1_f = 10.5e-12;
  real rg_ohm = 0.5e6;
  real r2_ohm = 23.3e3;
  real c2_f = 8.0e-12;
  real rz_ohm = 2.52e3;

  // DAC currents, each side, and transitions
  real i1_one_a = 25.0e-6;
  real i1_zero_a = 25.0e-6;
  real i2_one_a = 4.3e-6;
  real i2_zero_a = 4.3e-6;
  real dac_delay_s = 0.0;
  real dac1_rise_charge_c = 0.0;
  real dac1_fall_charge_c = 0.0;

  // amplifiers and comparator
  real ota1_gain_db = 60.0;
  real ota1_gbw_hz = 100.0e6;
  real ota1_range_v = 1.0;
  real ota2_gain_db = 60.0;
  real ota2_gbw_hz = 100.0e6;
  real ota2_range_v = 1.0;
  real direct_share = 1.0;
  real ramp_share = 1.0;
  real comp_offset_v = 0.0;

  // Noise is an estimate from .noise, which sees the circuit static. We draw
  // it from the model's own generator, so every simulator gives the same run.
  real noise_white_v = 23.0e-9;
  real noise_corner_hz = 0.0;
  real dac1_noise_100k_a = 4.5e-12;
  real dac1_noise_1m_a = 4.5e-12;
  real dac1_noise_16m_a = 4.5e-12;
  int noise_on = 1;
  int seed = 1;

  // integrator outputs and their peaks since power-down, differential volts
  real int1_v = 0.0;
  real int2_v = 0.0;
  real int1_peak_v = 0.0;
  real int2_peak_v = 0.0;

  // capacitor voltages, differential
  real cap1_v = 0.0;
  real cap2_v = 0.0;

  // sub-step propagators, x(h) = phi x(0) + gamma f
  real phi1_11, phi1_12, phi1_21, phi1_22, gamma1_11, gamma1_21;
  real phi2_11, phi2_12, phi2_21, phi2_22, gamma2_11, gamma2_12, gamma2_21, gamma2_22;
  real step_s, switch_fraction, ota1_gain, ota2_gain, ota2_tau, rz_split, alpha;
  real leak1_rate, leak2_rate;
  real dac2_direct_gain, dac2_ramp_gain;
  int switch_step;

  // bit state
  logic decision = 1'b0;
  logic bit_now = 1'b0;
  logic old_bit = 1'b0;
  logic running = 1'b0;
  real last_edge_s = 0.0;
  real period_s = 0.0;

  // noise state
  longint unsigned random_state;
  logic spare_valid = 1'b0;
  real spare_gauss = 0.0;
  real input_white_sigma, dac_white_sigma, dac_pole, dac_pole_gain, dac_color;
  real dac_noise_a = 0.0;
  real flicker_pole [FlickerSources];
  real flicker_gain [FlickerSources];
  real flicker_state [FlickerSources];

  // Propagators of dx/dt = M x + f over one sub-step, with f held. The OTA
  // pole makes M stiff, so the fast eigenvalue is taken first and the slow one
  // as det/fast, and each M - lambda I is formed without cancelling the large
  // entries.
  task automatic propagators(input real m11, input real m12, input real m21, input real m22,
                             input real h, output real p11, output real p12, output real p21,
                             output real p22, output real g11, output real g12,
                             output real g21, output real g22);
    real half_trace, det, disc, fast, slow, e_fast, e_slow, w_fast, w_slow, span;
    real omega, c, s, decay;
    half_trace = (m11 + m22) / 2.0;
    det = m11 * m22 - m12 * m21;
    disc = half_trace * half_trace - det;
    if (disc > 1.0e-12 * half_trace * half_trace) begin
      fast = (half_trace < 0.0) ? half_trace - $sqrt(disc) : half_trace + $sqrt(disc);
      slow = det / fast;
      span = slow - fast;
      e_fast = $exp(fast * h);
      e_slow = $exp(slow * h);
      w_fast = phi_weight(fast, h);
      w_slow = phi_weight(slow, h);

      // e^Mh = (e_slow (M - fast I) - e_fast (M - slow I)) / (slow - fast)
      p11 = (e_slow * (slow - m22) - e_fast * (m11 - slow)) / span;
      p12 = (e_slow - e_fast) * m12 / span;
      p21 = (e_slow - e_fast) * m21 / span;
      p22 = (e_slow * (slow - m11) - e_fast * (m22 - slow)) / span;
      g11 = (w_slow * (slow - m22) - w_fast * (m11 - slow)) / span;
      g12 = (w_slow - w_fast) * m12 / span;
      g21 = (w_slow - w_fast) * m21 / span;
      g22 = (w_slow * (slow - m11) - w_fast * (m22 - slow)) / span;
    end else begin
      // complex or repeated eigenvalues
      omega = $sqrt((disc < 0.0) ? -disc : 0.0);
      decay = $exp(half_trace * h);
      c = $cos(omega * h);
      s = (omega * h > 1.0e-9) ? $sin(omega * h) / omega : h;
      p11 = decay * (c + s * (m11 - half_trace));
      p12 = decay * s * m12;
      p21 = decay * s * m21;
      p22 = decay * (c + s * (m22 - half_trace));
      if (det == 0.0) $fatal(1, "ishwake_model: singular integrator matrix");

      // gamma = M^-1 (e^Mh - I)
      g11 = (m22 * (p11 - 1.0) - m12 * p21) / det;
      g12 = (m22 * p12 - m12 * (p22 - 1.0)) / det;
      g21 = (m11 * p21 - m21 * (p11 - 1.0)) / det;
      g22 = (m11 * (p22 - 1.0) - m21 * p12) / det;
    end
  endtask

  // (e^(lambda h) - 1) / lambda
  function automatic real phi_weight(input real lambda, input real h);
    if ((lambda * h) > -1.0e-6 && (lambda * h) < 1.0e-6) return h * (1.0 + lambda * h / 2.0);
    return ($exp(lambda * h) - 1.0) / lambda;
  endfunction

  // splitmix64 and Box-Muller
  // A plain xorshift64 has lag correlations that put about 0.5 dB too much 1/f
  // noise in band, so we use the mixed generator.
  function automatic real uniform();
    longint unsigned mixed;
    random_state = random_state + 64'h9E3779B97F4A7C15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare_gauss;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * Pi * uniform();
    spare_gauss = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  `include "plusarg.svh"

  // second integrator response to a unit DAC2 step, read as the ota2_step bench
  // reads it: slope around T/2 and the step at T/2 less that slope
  task automatic dac2_response(input real direct, input real ramp, output real step,
                               output real slope);
    real cap, out, next_cap, force_cap, force_out;
    real early, late;
    cap = 0.0;
    out = 0.0;
    for (int k = 1; k <= Steps / 2 + 2; k++) begin
      force_cap = (ramp - rz_split * direct) / c2_f;
      force_out = ota2_gain * (1.0 - rz_split) * rz_ohm * direct / ota2_tau;
      next_cap = phi2_11 * cap + phi2_12 * out + gamma2_11 * force_cap + gamma2_12 * force_out;
      out = phi2_21 * cap + phi2_22 * out + gamma2_21 * force_cap + gamma2_22 * force_out;
      cap = next_cap;
      if (k == Steps / 2 - 2) early = out;
      if (k == Steps / 2) step = out;
      if (k == Steps / 2 + 2) late = out;
    end
    slope = (late - early) / (4.0 * step_s);
    step = step - slope * (Steps / 2) * step_s;
  endtask

  // Capacitor voltage after a sub-step with the OTA output held at its rail.
  // The virtual ground is then free, and the capacitor follows
  // d(cap)/dt = drive - rate (cap - rail). Updating the capacitor as if the
  // virtual ground still held would wind it up far past what the circuit
  // does, and slow the recovery from overload.
  function automatic real railed(input real cap, input real rail, input real drive,
                                 input real rate);
    real settled;
    settled = rail + drive / rate;
    return settled + (cap - settled) * $exp(-rate * step_s);
  endfunction

  // Lorentzian weight (1 - a)^2 / |1 - a e^-jwT|^2 of a one-pole sequence
  function automatic real pole_shape(input real pole, input real frequency);
    real angle;
    angle = 2.0 * Pi * frequency * t_clk_s;
    return (1.0 - pole) * (1.0 - pole) / (1.0 - 2.0 * pole * $cos(angle) + pole * pole);
  endfunction

  initial begin
    real ota1_tau, conductance, m11, m12, m21, m22, unused_12, unused_22;
    real step_d, slope_d, step_r, slope_r, det, target_step, target_slope;
    real d100k, d1m, d16m, low, high, pole, ratio, shape_100k, shape_1m, shape_16m;
    real corner_weight, spacing, frequency;

    t_clk_s = plusarg("t_clk_s", t_clk_s);
    rin_ohm = plusarg("rin_ohm", rin_ohm);
    c1_f = plusarg("c1_f", c1_f);
    rg_ohm = plusarg("rg_ohm", rg_ohm);
    r2_ohm = plusarg("r2_ohm", r2_ohm);
    c2_f = plusarg("c2_f", c2_f);
    rz_ohm = plusarg("rz_ohm", rz_ohm);
    i1_one_a = plusarg("i1_one_a", i1_one_a);
    i1_zero_a = plusarg("i1_zero_a", i1_zero_a);
    i2_one_a = plusarg("i2_one_a", i2_one_a);
    i2_zero_a = plusarg("i2_zero_a", i2_zero_a);
    dac_delay_s = plusarg("dac_delay_s", dac_delay_s);
    dac1_rise_charge_c = plusarg("dac1_rise_charge_c", dac1_rise_charge_c);
    dac1_fall_charge_c = plusarg("dac1_fall_charge_c", dac1_fall_charge_c);
    ota1_gain_db = plusarg("ota1_gain_db", ota1_gain_db);
    ota1_gbw_hz = plusarg("ota1_gbw_hz", ota1_gbw_hz);
    ota1_range_v = plusarg("ota1_range_v", ota1_range_v);
    ota2_gain_db = plusarg("ota2_gain_db", ota2_gain_db);
    ota2_gbw_hz = plusarg("ota2_gbw_hz", ota2_gbw_hz);
    ota2_range_v = plusarg("ota2_range_v", ota2_range_v);
    direct_share = plusarg("direct_share", direct_share);
    ramp_share = plusarg("ramp_share", ramp_share);
    comp_offset_v = plusarg("comp_offset_v", comp_offset_v);
    noise_white_v = plusarg("noise_white_v", noise_white_v);
    noise_corner_hz = plusarg("noise_corner_hz", noise_corner_hz);
    dac1_noise_100k_a = plusarg("dac1_noise_100k_a", dac1_noise_100k_a);
    dac1_noise_1m_a = plusarg("dac1_noise_1m_a", dac1_noise_1m_a);
    dac1_noise_16m_a = plusarg("dac1_noise_16m_a", dac1_noise_16m_a);
    noise_on = int'(plusarg("noise_on", noise_on));
    seed = int'(plusarg("seed", seed));

    if (t_clk_s <= 0.0 || rin_ohm <= 0.0 || c1_f <= 0.0 || r2_ohm <= 0.0 || c2_f <= 0.0
        || rz_ohm < 0.0 || rg_ohm == 0.0 || ota1_gbw_hz <= 0.0 || ota2_gbw_hz <= 0.0
        || ota1_range_v <= 0.0 || ota2_range_v <= 0.0)
      $fatal(1, "ishwake_model: element values out of range");
    if (dac_delay_s < -t_clk_s / 2.0 || dac_delay_s >= t_clk_s / 2.0)
      $fatal(1, "ishwake_model: dac_delay_s must lie within half a clock");
    step_s = t_clk_s / Steps;

    // where the DAC edge falls, counted from the rising edge
    switch_step = int'($floor((t_clk_s / 2.0 + dac_delay_s) / step_s));
    switch_fraction = (t_clk_s / 2.0 + dac_delay_s) / step_s - switch_step;

    // First integrator, states cap1_v and int1_v. The virtual ground is
    // cap1_v - int1_v, and Rin and Rg both load it. A negative rg_ohm stands
    // for Rg's two ends swapped, which still loads the virtual ground by 1/|Rg|.
    ota1_gain = 10.0 ** (ota1_gain_db / 20.0);
    ota1_tau = ota1_gain / (2.0 * Pi * ota1_gbw_hz);
    conductance = 1.0 / rin_ohm + 1.0 / ((rg_ohm < 0.0) ? -rg_ohm : rg_ohm);
    leak1_rate = conductance / c1_f;
    m11 = -conductance / c1_f;
    m12 = conductance / c1_f;
    m21 = ota1_gain / ota1_tau;
    m22 = -(ota1_gain + 1.0) / ota1_tau;
    propagators(m11, m12, m21, m22, step_s, phi1_11, phi1_12, phi1_21, phi1_22, gamma1_11,
                unused_12, gamma1_21, unused_22);

    // Second integrator, states cap2_v and int2_v. The virtual ground follows
    // from the branch C2 + Rz, and rz_split is Rz/(R2 + Rz).
    ota2_gain = 10.0 ** (ota2_gain_db / 20.0);
    ota2_tau = ota2_gain / (2.0 * Pi * ota2_gbw_hz);
    alpha = r2_ohm / (r2_ohm + rz_ohm);
    rz_split = rz_ohm / (r2_ohm + rz_ohm);
    leak2_rate = alpha / (r2_ohm * c2_f);
    m11 = -leak2_rate;
    m12 = leak2_rate;
    m21 = ota2_gain * alpha / ota2_tau;
    m22 = -(ota2_gain * alpha + 1.0) / ota2_tau;
    propagators(m11, m12, m21, m22, step_s, phi2_11, phi2_12, phi2_21, phi2_22, gamma2_11,
                gamma2_12, gamma2_21, gamma2_22);

    // DAC2 gains. The bench's shares already hold OTA2's own lag, so we set the
    // direct and ramp gains that make this model's second integrator give
    // exactly those shares at T/2, instead of counting the lag twice.
    dac2_response(1.0, 0.0, step_d, slope_d);
    dac2_response(0.0, 1.0, step_r, slope_r);
    target_step = direct_share * rz_ohm;
    target_slope = ramp_share / c2_f;
    det = step_d * slope_r - step_r * slope_d;
    if (det == 0.0) $fatal(1, "ishwake_model: DAC2 gains cannot be set");
    dac2_direct_gain = (target_step * slope_r - step_r * target_slope) / det;
    dac2_ramp_gain = (step_d * target_slope - target_step * slope_d) / det;

    // Input noise, Rin and OTA1. White part per clock, 1/f part as a bank of
    // one-pole sequences two per decade from 10 Hz, each with a DC density of
    // c/f_k, whose sum approaches corner * white^2 / f.
    random_state = longint'(seed);
    input_white_sigma = noise_white_v / $sqrt(2.0 * t_clk_s);
    spacing = $sqrt(10.0);
    corner_weight = 2.0 * noise_white_v * noise_white_v * noise_corner_hz * $ln(spacing) / Pi;
    frequency = 10.0;
    for (int k = 0; k < FlickerSources; k++) begin
      flicker_pole[k] = $exp(-2.0 * Pi * frequency * t_clk_s);
      flicker_gain[k] = (1.0 - flicker_pole[k]) * $sqrt(corner_weight / frequency / (2.0 * t_clk_s));
      flicker_state[k] = flicker_gain[k] / $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]);
      frequency = frequency * spacing;
    end

    // DAC1 current noise. The densities are fitted by white plus one one-pole
    // sequence at the clock rate, w + p (1 - a)^2 / |1 - a e^-jwT|^2, through
    // all three points. The pole a comes from the ratio of the two drops. A
    // density that rises with frequency cannot be fitted that way, so the lower
    // points are raised to it, which never understates the noise. A drop above
    // 1 MHz steeper than one pole allows stops the pole at 0.01, and the fit
    // then passes through the end points only.
    d16m = dac1_noise_16m_a * dac1_noise_16m_a;
    d1m = dac1_noise_1m_a * dac1_noise_1m_a;
    d100k = dac1_noise_100k_a * dac1_noise_100k_a;
    if (d1m < d16m) d1m = d16m;
    if (d100k < d1m) d100k = d1m;
    dac_pole = 0.0;
    dac_color = 0.0;
    if (d100k > d16m) begin
      low = 0.01;
      high = 1.0 - 1.0e-9;
      for (int k = 0; k < 200; k++) begin
        pole = (low + high) / 2.0;
        shape_100k = pole_shape(pole, 100.0e3);
        shape_1m = pole_shape(pole, 1.0e6);
        shape_16m = pole_shape(pole, 16.0e6);
        ratio = (shape_100k - shape_1m) * (d1m - d16m) - (shape_1m - shape_16m) * (d100k - d1m);
        if (ratio < 0.0) low = pole;
        else high = pole;
      end
      dac_pole = (low + high) / 2.0;
      dac_color = (d100k - d16m) / (pole_shape(dac_pole, 100.0e3) - pole_shape(dac_pole, 16.0e6));
      d16m = d16m - dac_color * pole_shape(dac_pole, 16.0e6);
      if (d16m < 0.0) d16m = 0.0;
    end
    dac_white_sigma = $sqrt(d16m / (2.0 * t_clk_s));
    dac_pole_gain = (1.0 - dac_pole) * $sqrt(dac_color / (2.0 * t_clk_s));
    dac_color = dac_pole_gain / $sqrt(1.0 - dac_pole * dac_pole);
    if (noise_on != 0) begin
      for (int k = 0; k < FlickerSources; k++) flicker_state[k] = flicker_state[k] * gauss();
      dac_color = dac_color * gauss();
    end
  end

  always @(posedge clk) begin
    real input_noise_v, old_noise_a, bit_sign, old_sign, charge, dac1_a, dac2_a;
    real drive1, force_cap, force_out, next_cap, next_int1, int1_mid;

    if (pd) begin
      cap1_v = 0.0;
      cap2_v = 0.0;
      int1_v = 0.0;
      int2_v = 0.0;
      int1_peak_v = 0.0;
      int2_peak_v = 0.0;
      decision = 1'b0;
      old_bit = 1'b0;
      running = 1'b0;
    end else begin
      if (running) begin
        period_s = $realtime * 1.0e-12 - last_edge_s;
        if (period_s < 0.999 * t_clk_s || period_s > 1.001 * t_clk_s)
          $fatal(1, "ishwake_model: clock period %g s, t_clk_s is %g s", period_s, t_clk_s);

        // Noise for this clock. DAC1's sample is held from one DAC edge to the
        // next, so that the bit multiplies each sample whole. Held over the
        // clock instead, it would cancel in every clock where the bit flips.
        input_noise_v = 0.0;
        old_noise_a = dac_noise_a;
        if (noise_on != 0) begin
          input_noise_v = input_white_sigma * gauss();
          for (int k = 0; k < FlickerSources; k++) begin
            flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_gain[k] * gauss();
            input_noise_v = input_noise_v + flicker_state[k];
          end
          dac_color = dac_pole * dac_color + dac_pole_gain * gauss();
          dac_noise_a = dac_white_sigma * gauss() + dac_color;
        end

        // The DAC bit changed at the falling edge, half-way through this clock.
        old_sign = old_bit ? 1.0 : -1.0;
        bit_sign = bit_now ? 1.0 : -1.0;
        for (int k = 0; k < Steps; k++) begin

          // DAC currents, as the current leaving OUTN for OUTP of each DAC cell
          if (k < switch_step) begin
            dac1_a = old_bit ? i1_one_a : -i1_zero_a;
            dac2_a = old_bit ? i2_one_a : -i2_zero_a;
            dac1_a = dac1_a + old_sign * old_noise_a / 2.0;
          end else if (k > switch_step) begin
            dac1_a = bit_now ? i1_one_a : -i1_zero_a;
            dac2_a = bit_now ? i2_one_a : -i2_zero_a;
            dac1_a = dac1_a + bit_sign * dac_noise_a / 2.0;
          end else begin
            dac1_a = switch_fraction * ((old_bit ? i1_one_a : -i1_zero_a) + old_sign * old_noise_a / 2.0)
                + (1.0 - switch_fraction) * ((bit_now ? i1_one_a : -i1_zero_a) + bit_sign * dac_noise_a / 2.0);
            dac2_a = switch_fraction * (old_bit ? i2_one_a : -i2_zero_a)
                + (1.0 - switch_fraction) * (bit_now ? i2_one_a : -i2_zero_a);
            charge = 0.0;
            if (bit_now && !old_bit) charge = dac1_rise_charge_c + (i1_one_a + i1_zero_a) * dac_delay_s;
            if (!bit_now && old_bit) charge = dac1_fall_charge_c - (i1_one_a + i1_zero_a) * dac_delay_s;
            dac1_a = dac1_a + charge / step_s;
          end

          // first integrator
          drive1 = ((vin + input_noise_v) / rin_ohm - int2_v / rg_ohm - 2.0 * dac1_a) / c1_f;
          next_cap = phi1_11 * cap1_v + phi1_12 * int1_v + gamma1_11 * drive1;
          next_int1 = phi1_21 * cap1_v + phi1_22 * int1_v + gamma1_21 * drive1;
          if (next_int1 > ota1_range_v || next_int1 < -ota1_range_v) begin
            next_int1 = (next_int1 > 0.0) ? ota1_range_v : -ota1_range_v;
            next_cap = railed(cap1_v, next_int1, drive1, leak1_rate);
          end
          int1_mid = (int1_v + next_int1) / 2.0;
          cap1_v = next_cap;
          int1_v = next_int1;

          // second integrator, driven by the first's mean over the sub-step
          force_cap = ((1.0 - rz_split) * int1_mid / r2_ohm
                       - 2.0 * dac2_a * (dac2_ramp_gain - rz_split * dac2_direct_gain)) / c2_f;
          force_out = ota2_gain * rz_split * (int1_mid - 2.0 * r2_ohm * dac2_direct_gain * dac2_a)
              / ota2_tau;
          next_cap = phi2_11 * cap2_v + phi2_12 * int2_v + gamma2_11 * force_cap + gamma2_12 * force_out;
          int2_v = phi2_21 * cap2_v + phi2_22 * int2_v + gamma2_21 * force_cap + gamma2_22 * force_out;
          if (int2_v > ota2_range_v || int2_v < -ota2_range_v) begin
            int2_v = (int2_v > 0.0) ? ota2_range_v : -ota2_range_v;
            next_cap = railed(cap2_v, int2_v, force_cap, leak2_rate);
          end
          cap2_v = next_cap;

          if (int1_v > int1_peak_v) int1_peak_v = int1_v;
          if (-int1_v > int1_peak_v) int1_peak_v = -int1_v;
          if (int2_v > int2_peak_v) int2_peak_v = int2_v;
          if (-int2_v > int2_peak_v) int2_peak_v = -int2_v;
        end
        old_bit = bit_now;
      end

      // comparator
      decision = (int2_v > comp_offset_v);
      running = 1'b1;
      last_edge_s = $realtime * 1.0e-12;
    end
  end

  // retiming flop, held low in power-down
  always @(negedge clk or posedge pd) begin
    if (pd) begin
      bit_now <= 1'b0;
      dout <= 1'b0;
    end else begin
      bit_now <= decision;
      dout <= decision;
    end
  end

  initial dout = 1'b0;

endmodule
