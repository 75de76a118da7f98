// Real-number model of the anosdm modulator, one update per clock cycle, coefficients read from a fit file.
module anosdm_model (
  input  logic clk,
  input  real  u,         // input, share of the 0.8 V differential reference
  input  real  ripple,    // supply deviation from nominal, V
  input  real  ripple_q,  // the same ripple advanced by a quarter period, V
  output logic y          // 1 for +1
);

  localparam real VREF = 0.8;     // differential reference, V
  localparam real PI = 3.14159265358979323846;
  localparam real OSR = 64.0;
  localparam int  CURVE_POINTS = 24;
  localparam int  ENTRIES = 33;   // fit entries besides the curves
  localparam int  SUPPLY_TERMS = 6;
  localparam int  ADD1 = 0, A1 = 1, DAC = 2, ADD2 = 3, B = 4, C = 5;

  // FIT
  real a1, a1_dac, b, c, g, offset1;
  real tau1_ns, slew1_v_per_us, window1_ns;
  real tau2_ns, slew2_v_per_us, window2_ns;
  real clip1_v, clip2_v;
  real swing_v [2][CURVE_POINTS];  // per side, V, by integrator
  real gain_db [2][CURVE_POINTS];
  int  points [2];
  real comparator_offset_v, comparator_hysteresis_v;
  real noise_sampling_uv, noise_integrating_uv, noise_flicker_uv;
  real supply_size [SUPPLY_TERMS];   // V/V for the additive terms, per V for the others
  real supply_deg [SUPPLY_TERMS];    // phase lead on the ripple
  real supply_gain1_db_per_v;
  int  seed;

  // STATE
  real x1, x2;          // integrator outputs, reference units
  real y_last;          // decision of the cycle before, +1 or -1
  real sigma1;          // input-referred noise per sample, reference units
  real e1, e2, step1, step2, a1_now, dac_now, gain1_now;
  real add1_now, add2_now, b_now, c_now;
  real in_phase [SUPPLY_TERMS], quadrature [SUPPLY_TERMS];

  // GAIN AGAINST SWING
  // Piecewise linear in dB over the per-side swing of the fit; the last point holds up to the clip.
  function automatic real gain_at(input real x, input int stage);
    real side;
    side = (x < 0 ? -x : x) * VREF / 2.0;
    if (side <= swing_v[stage][0]) return 10.0 ** (gain_db[stage][0] / 20.0);
    for (int k = 1; k < points[stage]; k++)
      if (side <= swing_v[stage][k])
        return 10.0 ** ((gain_db[stage][k-1] + (gain_db[stage][k] - gain_db[stage][k-1])
                         * (side - swing_v[stage][k-1]) / (swing_v[stage][k] - swing_v[stage][k-1])) / 20.0);
    return 10.0 ** (gain_db[stage][points[stage]-1] / 20.0);
  endfunction

  // SETTLING
  // Slew at the fitted rate until the remaining step is slew * tau, then settle linearly. Returns
  // the part of the step that is reached when the next stage samples.
  function automatic real settled(input real step, input real tau_ns, input real slew_v_per_us,
                                  input real window_ns);
    real step_v, linear_v, slew_ns;
    step_v = (step < 0 ? -step : step) * VREF;
    linear_v = slew_v_per_us * 1.0e-3 * tau_ns;
    if (step_v <= linear_v)
      return step * (1.0 - $exp(-window_ns / tau_ns));
    slew_ns = (step_v - linear_v) / (slew_v_per_us * 1.0e-3);
    if (slew_ns >= window_ns)
      return (step < 0 ? -1.0 : 1.0) * slew_v_per_us * 1.0e-3 * window_ns / VREF;
    return step - (step < 0 ? -1.0 : 1.0) * linear_v * $exp(-(window_ns - slew_ns) / tau_ns) / VREF;
  endfunction

  function automatic real clip(input real x, input real clip_v);
    real limit;
    limit = 2.0 * clip_v / VREF;
    return x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  function automatic real gaussian(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // SUPPLY TERMS
  // A term of the fit is its size times the ripple advanced by its phase.
  function automatic real supply(input int term);
    return in_phase[term] * ripple + quadrature[term] * ripple_q;
  endfunction

  // FIT FILE
  int fd, found, stage;
  logic [8*40-1:0] name;  // entry name, read with %s
  real value, second;

  task load(input string path);
    found = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fit file %s cannot be read", path);
    points[0] = 0;
    points[1] = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name == "curve1" || name == "curve2") begin
        stage = (name == "curve1") ? 0 : 1;
        if ($fscanf(fd, "%f %f", value, second) != 2) $fatal(1, "%s: %s needs swing and gain", path, name);
        if (points[stage] == CURVE_POINTS) $fatal(1, "%s: more than %0d curve points", path, CURVE_POINTS);
        swing_v[stage][points[stage]] = value;
        gain_db[stage][points[stage]] = second;
        points[stage]++;
        continue;
      end
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "%s: %s has no value", path, name);
      case (name)
        "a1": a1 = value;
        "a1_dac": a1_dac = value;
        "b": b = value;
        "c": c = value;
        "g": g = value;
        "offset1": offset1 = value;
        "tau1_ns": tau1_ns = value;
        "slew1_v_per_us": slew1_v_per_us = value;
        "window1_ns": window1_ns = value;
        "tau2_ns": tau2_ns = value;
        "slew2_v_per_us": slew2_v_per_us = value;
        "window2_ns": window2_ns = value;
        "clip1_v": clip1_v = value;
        "clip2_v": clip2_v = value;
        "comparator_offset_v": comparator_offset_v = value;
        "comparator_hysteresis_v": comparator_hysteresis_v = value;
        "noise_sampling_uv": noise_sampling_uv = value;
        "noise_integrating_uv": noise_integrating_uv = value;
        "noise_flicker_uv": noise_flicker_uv = value;
        "supply_add1_v_per_v": supply_size[ADD1] = value;
        "supply_add1_deg": supply_deg[ADD1] = value;
        "supply_a1_per_v": supply_size[A1] = value;
        "supply_a1_deg": supply_deg[A1] = value;
        "supply_dac_per_v": supply_size[DAC] = value;
        "supply_dac_deg": supply_deg[DAC] = value;
        "supply_add2_v_per_v": supply_size[ADD2] = value;
        "supply_add2_deg": supply_deg[ADD2] = value;
        "supply_b_per_v": supply_size[B] = value;
        "supply_b_deg": supply_deg[B] = value;
        "supply_c_per_v": supply_size[C] = value;
        "supply_c_deg": supply_deg[C] = value;
        "supply_gain1_db_per_v": supply_gain1_db_per_v = value;
        "seed": seed = $rtoi(value);
        default: $fatal(1, "%s: unknown fit entry %s", path, name);
      endcase
      found++;
    end
    $fclose(fd);
    if (found != ENTRIES) $fatal(1, "%s: %0d of %0d fit entries", path, found, ENTRIES);
    if (points[0] < 2 || points[1] < 2) $fatal(1, "%s: each gain curve needs two points or more", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("fit=%s", path)) $fatal(1, "no +fit=FILE");
    load(path);
    // +seed=N replaces the fit's noise seed, so that one fit serves several noise realizations
    void'($value$plusargs("seed=%d", seed));
    for (int k = 0; k < SUPPLY_TERMS; k++) begin
      in_phase[k] = supply_size[k] * $cos(supply_deg[k] * PI / 180.0);
      quadrature[k] = supply_size[k] * $sin(supply_deg[k] * PI / 180.0);
    end

    // White noise folds evenly into the Nyquist band, 1/OSR of which is in band, so an in-band
    // figure N is a per-sample deviation of N sqrt(OSR). Flicker is spread the same way, which
    // keeps its in-band power and not its shape.
    sigma1 = 1.0e-6 * $sqrt(OSR * (noise_sampling_uv ** 2 + noise_integrating_uv ** 2
                                   + noise_flicker_uv ** 2)) / VREF;
    x1 = 0.0;
    x2 = 0.0;
    y_last = 1.0;
    y = 1'b1;
  end

  // LOOP
  // Finite gain A leaves each step short by (1 + sum of switched ratios)/A and leaks the state by
  // (sum of switched ratios)/A per cycle; the summing-node parasitic is left out of both.
  // One cycle: the second integrator settles in ph1, the comparator decides as ph2 rises, and the
  // first integrator settles in ph2 with the decision of the cycle before (architecture, timing).
  always @(posedge clk) begin
    real y_now, threshold, gain2_now;

    // second integrator
    gain2_now = gain_at(x2, 1);
    add2_now = supply(ADD2);
    b_now = b * (1.0 + supply(B));
    c_now = c * (1.0 + supply(C));
    e2 = (b_now * (x1 + add2_now / VREF) - c_now * y_last) * (1.0 - (1.0 + b + c) / gain2_now)
         - (b + c) / gain2_now * x2;
    step2 = settled(e2, tau2_ns, slew2_v_per_us, window2_ns);
    x2 = clip(x2 + step2, clip2_v);

    // quantizer
    // The fitted hysteresis is the threshold after a +1 less the threshold after a -1.
    threshold = comparator_offset_v + y_last * comparator_hysteresis_v / 2.0;
    y_now = (x2 * VREF > threshold) ? 1.0 : -1.0;

    // first integrator
    a1_now = a1 * (1.0 + supply(A1));
    dac_now = 1.0 + supply(DAC);
    add1_now = supply(ADD1);
    gain1_now = gain_at(x1, 0) * 10.0 ** (supply_gain1_db_per_v * ripple / 20.0);
    e1 = (a1_now * (u + offset1 + add1_now / VREF + gaussian(sigma1))
          - a1_dac * dac_now * y_last - g * x2) * (1.0 - (1.0 + a1 + g) / gain1_now)
         - (a1 + g) / gain1_now * x1;
    step1 = settled(e1, tau1_ns, slew1_v_per_us, window1_ns);
    x1 = clip(x1 + step1, clip1_v);

    y_last = y_now;
    y <= (y_now > 0);
  end

endmodule
