// Testbench that drives the vasbq model with a differential step or sine and records it once a clock.
`timescale 1ns / 1ps

module vasbq_tb;

  real inp, inn, outp, outn, vcm, vdd, vss, ibias;
  logic clk = 1'b0;
  logic trim_s = 1'b0;
  logic [5:0] trim = 6'd0;

  vasbq dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .clk(clk), .ibias(ibias),
    .trim_s(trim_s), .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]),
    .trim1(trim[1]), .trim0(trim[0]), .vcm(vcm), .vdd(vdd), .vss(vss)
  );

  // SETTINGS
  // Times in ns. The input is a step (step_size at step_start) or, with sine_amplitude set, a sine
  // from time 0. Every falling clock edge, where p1 ends, writes a row to the record.
  real period, supply, stop, step_start, step_size, sine_amplitude, sine_frequency;
  integer code;
  string record;
  integer file;

  function automatic real setting(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      value = fallback;
    return value;
  endfunction

  initial begin
    period = setting("period", 1000.0);
    supply = setting("vdd", -1.0);
    stop = setting("stop", -1.0);
    step_start = setting("step_start", 0.0);
    step_size = setting("step_size", 0.0);
    sine_amplitude = setting("sine_amplitude", 0.0);
    sine_frequency = setting("sine_frequency", 0.0);
    code = $rtoi(setting("code", 0.0));
    if (supply <= 0.0 || stop <= 0.0)
      $fatal(1, "vasbq_tb: +vdd and +stop must be given");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "vasbq_tb: +record must name the output file");
    trim_s = code < 0;
    trim = code < 0 ? -code : code;
    vdd = supply;
    vss = 0.0;
    ibias = 10e-6;
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "vasbq_tb: cannot write %s", record);
    $fwrite(file, "time outp outn inp inn\n");
  end

  // CLOCK
  // High for the first half of each period, with each edge at the middle of the bench's 2 ns ramp
  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  end

  // INPUT
  // A new value every 10 ns, so the model samples one that is 1 ns old at each rising edge
  real signal;
  initial forever begin
    if (sine_amplitude > 0.0)
      signal = sine_amplitude * $sin(2.0 * 3.141592653589793 * sine_frequency * $realtime * 1e-9);
    else
      signal = $realtime >= step_start + 1.0 ? step_size : 0.0;
    inp = vcm + 0.5 * signal;
    inn = vcm - 0.5 * signal;
    #10;
  end

  // RECORD
  always @(negedge clk)
    $fwrite(file, "%.9e %.12e %.12e %.12e %.12e\n", $realtime * 1e-9, outp, outn, inp, inn);

  initial begin
    #(stop);
    $fclose(file);
    $finish;
  end

endmodule
