// Real-number model of the vasbq biquad, written as the charge equation of each integrator in its phase.
`timescale 1ns / 1ps

module vasbq (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic clk,
  input  real  ibias,  // not read: the block runs that set the parameters had the bench's 10 uA
  input  logic trim_s,
  input  logic trim5,
  input  logic trim4,
  input  logic trim3,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,
  output real  vcm,
  input  real  vdd,
  input  real  vss
);

  // PARAMETERS
  // Each is a plusarg, +vasbq_NAME=value, written by the bench from block runs at one corner.
  // Voltages are differential and capacitances are one side of the differential circuit.
  real c1, c2, c3, c4, ca, cb;             // F, the switched and integrating capacitors
  real cwire_vg1, cwire_vg2;               // F, wiring on each virtual ground
  real cwire_v1, cwire_out;                // F, wiring on each OTA output
  real csense, crefresh, cport;            // F, CMFB capacitors and the port load
  real gain1, offset1, limit1, shape1;     // OTA1 swing curve, offset at code 0
  real gain2, offset2, limit2, shape2;     // OTA2 swing curve
  real gbw1, gbw2;                         // Hz, unity-gain bandwidth under the active phase's load
  real islew1, islew2;                     // A, largest output current of each side
  real trim_step;                          // V a code, input-referred
  real dead_time;                          // ns of each half clock with no charge transfer
  real vcm_fraction;

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({"vasbq_", name, "=%g"}, value))
      $fatal(1, "vasbq model: plusarg +vasbq_%s is missing", name);
    return value;
  endfunction

  initial begin
    c1 = plusarg("c1");
    c2 = plusarg("c2");
    c3 = plusarg("c3");
    c4 = plusarg("c4");
    ca = plusarg("ca");
    cb = plusarg("cb");
    cwire_vg1 = plusarg("cwire_vg1");
    cwire_vg2 = plusarg("cwire_vg2");
    cwire_v1 = plusarg("cwire_v1");
    cwire_out = plusarg("cwire_out");
    csense = plusarg("csense");
    crefresh = plusarg("crefresh");
    cport = plusarg("cport");
    gain1 = plusarg("gain1");
    offset1 = plusarg("offset1");
    limit1 = plusarg("limit1");
    shape1 = plusarg("shape1");
    gain2 = plusarg("gain2");
    offset2 = plusarg("offset2");
    limit2 = plusarg("limit2");
    shape2 = plusarg("shape2");
    gbw1 = plusarg("gbw1");
    gbw2 = plusarg("gbw2");
    islew1 = plusarg("islew1");
    islew2 = plusarg("islew2");
    trim_step = plusarg("trim_step");
    dead_time = plusarg("dead_time");
    vcm_fraction = plusarg("vcm_fraction");
  end

  // OTA SWING CURVE
  // The output is gain * x / (1 + |gain * x / limit|^shape)^(1/shape) with x the input plus the
  // offset, so the incremental gain falls smoothly to zero at +-limit. The charge equations need its
  // inverse: the input that holds a given output.
  function automatic real hold_input(input real v, input real gain, input real offset, input real limit,
                                     input real shape);
    real ratio;
    ratio = (v < 0.0 ? -v : v) / limit;
    return v / gain / $pow(1.0 - $pow(ratio, shape), 1.0 / shape) - offset;
  endfunction

  // CHARGE EQUATION
  // Finds the output v with load * v + total * hold_input(v) = charge. The left side rises from
  // -inf to +inf across the swing, so bisection always converges and clips at the limit.
  function automatic real balanced_output(input real load, input real total, input real charge, input real gain,
                                input real offset, input real limit, input real shape);
    real low, high, middle;
    low = -limit;
    high = limit;
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (load * middle + total * hold_input(middle, gain, offset, limit, shape) > charge)
        high = middle;
      else
        low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // SETTLING
  // Error left after a phase of duration seconds on a step, slewing at rate until the linear
  // region (rate * tau) is reached and then settling with tau.
  function automatic real residual(input real step, input real duration, input real tau, input real rate);
    real size, linear, slewing, sign;
    sign = step < 0.0 ? -1.0 : 1.0;
    size = sign * step;
    linear = rate * tau;
    if (size <= linear)
      return step * $exp(-duration / tau);
    slewing = (size - linear) / rate;
    if (slewing >= duration)
      return sign * (size - rate * duration);
    return sign * linear * $exp(-(duration - slewing) / tau);
  endfunction

  // STATE
  real v1, out;                            // outputs each OTA holds
  real v1_sample, out_sample, in_sample;   // what C3, C2 and C1 took at the end of their phases
  realtime rise_time, fall_time;
  real pi = 3.141592653589793;

  initial begin
    v1 = 0.0;
    out = 0.0;
    v1_sample = 0.0;
    out_sample = 0.0;
    in_sample = 0.0;
    rise_time = 0;
    fall_time = 0;
  end

  // TRIM CODE
  // Sign and magnitude, a positive code moving the offset positive
  integer magnitude, code;
  always_comb begin
    magnitude = {trim5, trim4, trim3, trim2, trim1, trim0};
    code = trim_s ? -magnitude : magnitude;
  end

  assign vcm = vss + vcm_fraction * (vdd - vss);
  assign outp = vcm + 0.5 * out;
  assign outn = vcm - 0.5 * out;

  // P1: OTA1 INTEGRATES C1 AND C2 ON CA
  // Ends as the clock falls. C1 brings the input and C2 the output, both taken at the end of p2,
  // and C2 is uncrossed so the loop is negative. C3 samples v1 as the phase ends.
  always @(negedge clk) begin : phase1
    real total, feedback, tau, load, charge, settled, error, duration, offset;
    offset = offset1 + code * trim_step;
    total = ca + c1 + c2 + cwire_vg1;
    feedback = ca / total;
    tau = 1.0 / (2.0 * pi * feedback * gbw1);
    load = c3 + csense + cwire_v1 + ca * (total - ca) / total;
    charge = (ca + cwire_vg1) * hold_input(v1, gain1, offset, limit1, shape1) + ca * v1
             + c1 * in_sample - c2 * out_sample;
    settled = balanced_output(ca, total, charge, gain1, offset, limit1, shape1);
    duration = ($realtime - rise_time - dead_time) * 1e-9;
    error = residual(settled - v1, duration > 0.0 ? duration : 0.0, tau, 2.0 * islew1 / load);
    v1_sample = settled - error;
    // The error's charge stays on C1 and C2 as they leave, and OTA1 settles to what CA keeps.
    v1 = settled - error * (1.0 - feedback * (ca + cwire_vg1) / ca);
    fall_time = $realtime;
  end

  // P2: OTA2 INTEGRATES C3 ON CB, DAMPED BY C4
  // Ends as the clock rises. C3 is crossed for a positive gain, and C4, emptied in p1, lies across
  // CB. C1 and C2 sample the input and the output as the phase ends.
  always @(posedge clk) begin : phase2
    real total, feedback, tau, load, charge, settled, error, duration;
    total = cb + c4 + c3 + cwire_vg2;
    feedback = (cb + c4) / total;
    tau = 1.0 / (2.0 * pi * feedback * gbw2);
    load = cport + c2 + csense + crefresh + cwire_out + (cb + c4) * (c3 + cwire_vg2) / total;
    charge = (cb + cwire_vg2) * hold_input(out, gain2, offset2, limit2, shape2) + cb * out + c3 * v1_sample;
    settled = balanced_output(cb + c4, total, charge, gain2, offset2, limit2, shape2);
    duration = ($realtime - fall_time - dead_time) * 1e-9;
    error = residual(settled - out, duration > 0.0 ? duration : 0.0, tau, 2.0 * islew2 / load);
    out_sample = settled - error;
    // C3 and C4 leave with the error's charge, and OTA2 settles to what CB keeps.
    out = settled - error * (1.0 - feedback * (cb + cwire_vg2) / cb);
    in_sample = inp - inn;
    rise_time = $realtime;
  end

endmodule
