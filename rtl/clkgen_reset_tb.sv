// Start-up test of the clock generator model from an unknown state.
`timescale 1ns / 1ps

module clkgen_reset_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam int START_CYCLES = 3;
  localparam int SAMPLES = 100;  // over the cycle after start-up

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb;
  logic [7:0] outputs;
  logic [7:0] unknown = '0;
  int unknown_outputs = 0;

  // Every net of the model starts unknown, as nothing in it is initialised.
  clkgen dut (.*);
  assign outputs = {p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb};

  initial begin
    // CLOCK HELD LOW
    #(2 * PERIOD_NS);

    // START-UP SEQUENCE
    repeat (START_CYCLES) begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end

    // SAMPLES
    fork
      begin
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
      end
      for (int sample = 0; sample < SAMPLES; sample++) begin
        #(PERIOD_NS / SAMPLES);
        foreach (outputs[k]) if ($isunknown(outputs[k])) unknown[k] = 1'b1;
      end
    join

    foreach (unknown[k]) unknown_outputs += unknown[k];
    $display("samples = %0d", SAMPLES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
