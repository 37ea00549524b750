// Self-checking testbench of the clock generator model.
`timescale 1ns / 1ps

module clkgen_tb;
`include "clkgen_timing.svh"

  localparam real PERIOD_NS = 1000.0;  // 1 MHz
  localparam int CYCLES = 200;          // at each duty
  localparam int SETTLE_CYCLES = 3;
  localparam real DUTY_NS = 1.0;        // on time against the clock's half less the gap
  localparam real PRECISION_NS = 0.001;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb;
  logic checking = 1'b0;
  logic judging = 1'b0;  // the per-phase and level checks, off around pd changes
  int checks = 0;
  int failures = 0;

  clkgen dut (.*);

  // PHASE FAMILIES
  // Index 0 is phase 1. A phase is on from the first of its signals to turn on until the last to
  // turn off.
  logic [1:0] early, early_b, late, late_b, on;
  assign early = {p2e, p1e};
  assign early_b = {p2eb, p1eb};
  assign late = {p2, p1};
  assign late_b = {p2b, p1b};
  assign on = early | ~early_b | late | ~late_b;

  real early_on[2], early_off[2], early_b_on[2], early_b_off[2];
  real late_on[2], late_off[2], late_b_on[2], late_b_off[2];
  real turned_on[2], turned_off[2];
  int pulses[2];
  real clock_rise, clock_fall;

  // Only the first failures are printed, to keep a broken model's log short.
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= 20) $display("error: %s at %0.3f ns", what, $realtime);
    end
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  // EDGE TIMES
  // early_b_on and late_b_on are the complements' falling edges, which turn the phase on.
  for (genvar i = 0; i < 2; i++) begin : phase
    always @(posedge early[i]) early_on[i] = $realtime;
    always @(negedge early[i]) early_off[i] = $realtime;
    always @(negedge early_b[i]) early_b_on[i] = $realtime;
    always @(posedge early_b[i]) early_b_off[i] = $realtime;
    always @(posedge late[i]) late_on[i] = $realtime;
    always @(negedge late[i]) late_off[i] = $realtime;
    always @(negedge late_b[i]) late_b_on[i] = $realtime;
    always @(posedge late_b[i]) late_b_off[i] = $realtime;

    // NON-OVERLAP
    always @(posedge on[i]) begin
      turned_on[i] = $realtime;
      pulses[i]++;
      if (checking) begin
        check(on[1-i] === 1'b0, $sformatf("phase %0d turns on while phase %0d is on", i + 1, 2 - i));
        check(turned_on[i] - turned_off[1-i] >= GAP_NS - PRECISION_NS,
              $sformatf("gap before phase %0d is %0.3f ns", i + 1, turned_on[i] - turned_off[1-i]));
      end
    end
    always @(negedge on[i]) turned_off[i] = $realtime;
  end

  // PHASE CHECKS
  // A phase is judged at the next clock edge, once every signal of it has settled. The switches
  // need the early phase to turn off LEAD_NS ahead, so at turn-on only the order is checked.
  task automatic judge(input int i, input real half);
    real first_on, last_off, lead, order;
    string name;
    name = $sformatf("phase %0d", i + 1);
    check(pulses[i] == 1, $sformatf("%s has %0d pulses in a cycle", name, pulses[i]));

    first_on = turned_on[i];
    last_off = turned_off[i];
    check(early_on[i] >= first_on && early_b_on[i] >= first_on && late_on[i] >= first_on
          && late_b_on[i] >= first_on && early_off[i] <= last_off && early_b_off[i] <= last_off
          && late_off[i] <= last_off && late_b_off[i] <= last_off,
          $sformatf("a signal of %s did not switch", name));

    lead = (late_off[i] < late_b_off[i] ? late_off[i] : late_b_off[i])
         - (early_off[i] > early_b_off[i] ? early_off[i] : early_b_off[i]);
    check(lead >= LEAD_NS - PRECISION_NS, $sformatf("%s leads by %0.3f ns at turn-off", name, lead));
    order = (late_on[i] < late_b_on[i] ? late_on[i] : late_b_on[i])
          - (early_on[i] > early_b_on[i] ? early_on[i] : early_b_on[i]);
    check(order > 0, $sformatf("%s late signal turns on %0.3f ns before the early one", name, -order));

    // COMPLEMENTS
    check(near(early_on[i], early_b_on[i], SKEW_NS) && near(early_off[i], early_b_off[i], SKEW_NS)
          && near(late_on[i], late_b_on[i], SKEW_NS) && near(late_off[i], late_b_off[i], SKEW_NS),
          $sformatf("%s complement skew above %0.1f ns", name, SKEW_NS));

    // DUTY
    check(near(last_off - first_on, half - GAP_NS, DUTY_NS),
          $sformatf("%s is on %0.3f ns of a %0.3f ns half", name, last_off - first_on, half));
  endtask

  // LEVELS
  // Halfway through a clock half the phase of that half is fully on and the other fully off.
  task automatic levels(input bit high);
    logic [7:0] outputs;
    outputs = {p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb};
    if (pd) check(outputs === 8'b01010101, $sformatf("outputs %b (p1 first) in power-down", outputs));
    else if (high) check(outputs === 8'b10100101, $sformatf("outputs %b (p1 first) with the clock high", outputs));
    else check(outputs === 8'b01011010, $sformatf("outputs %b (p1 first) with the clock low", outputs));
  endtask

  always @(posedge clk) begin
    if (judging && !pd) judge(0, clock_fall - clock_rise);
    pulses[0] = 0;
    clock_rise = $realtime;
  end

  always @(negedge clk) begin
    if (judging && !pd) judge(1, clock_rise - clock_fall);
    pulses[1] = 0;
    clock_fall = $realtime;
  end

  // CLOCK
  task automatic run(input real duty, input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      clk = 1'b1;
      #(duty * PERIOD_NS / 2);
      if (judging) levels(1'b1);
      #(duty * PERIOD_NS / 2);
      clk = 1'b0;
      #((1 - duty) * PERIOD_NS / 2);
      if (judging) levels(1'b0);
      #((1 - duty) * PERIOD_NS / 2);
    end
  endtask

  // 1 MHz at 50%, then at the duty extremes, each for many cycles.
  initial begin
    run(0.50, SETTLE_CYCLES);
    checking = 1'b1;
    judging = 1'b1;
    run(0.50, CYCLES);
    run(0.45, CYCLES);
    run(0.55, CYCLES);
    run(0.50, 1);

    // POWER-DOWN AND WAKE-UP
    // pd rises in mid-phase and just before a clock edge, and falls just before a clock edge and in
    // mid-phase. The non-overlap checks stay on throughout. The judging of each phase stops from a pd
    // change until a clean cycle has passed, since a phase may be cut short or start late there.
    fork
      run(0.50, 16);
      begin
        #(0.25 * PERIOD_NS);  // phase 1, cycle 0
        judging = 1'b0;
        pd = 1'b1;
        #(1.85 * PERIOD_NS);
        judging = 1'b1;
        #(2.9 * PERIOD_NS - 3.0);  // 3 ns before cycle 5
        judging = 1'b0;
        pd = 1'b0;
        #(2.1 * PERIOD_NS + 3.0);
        judging = 1'b1;
        #(1.4 * PERIOD_NS - 3.0);  // 3 ns before the clock falls in cycle 8
        judging = 1'b0;
        pd = 1'b1;
        #(1.6 * PERIOD_NS + 3.0);
        judging = 1'b1;
        #(2.65 * PERIOD_NS);  // phase 2, cycle 12
        judging = 1'b0;
        pd = 1'b0;
        #(1.35 * PERIOD_NS);
        judging = 1'b1;
      end
    join

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
