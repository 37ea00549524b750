// Clock generator stand-in whose phase 1 latch never resolves and whose p2eb is left open.
module clkgen (
    input  logic clk,
    output logic p1,
    output logic p1b,
    output logic p1e,
    output logic p1eb,
    output logic p2,
    output logic p2b,
    output logic p2e,
    output logic p2eb
);
  logic state;

  always @(posedge clk) state <= state;
  assign p1 = state;
  assign p1b = ~state;
  assign p1e = state;
  assign p1eb = ~state;
  assign p2 = ~clk;
  assign p2b = clk;
  assign p2e = ~clk;
endmodule
