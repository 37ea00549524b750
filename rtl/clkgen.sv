// Two-phase non-overlapping clock generator with early phases for bottom-plate sampling.
`timescale 1ns / 1ps

module clkgen (
    input  logic clk,
    input  logic pd,   // power-down, every phase low
    output logic p1,
    output logic p1b,
    output logic p1e,
    output logic p1eb,
    output logic p2,
    output logic p2b,
    output logic p2e,
    output logic p2eb
);
`include "clkgen_timing.svh"

  logic clock, clock_b;
  logic request1, request2;
  logic early1, early1_b, late1, late1_b;
  logic early2, early2_b, late2, late2_b;

  // INPUT BUFFER
  // Power-down holds both clock and clock_b low, so neither request can rise.
  assign clock_b = ~(clk | pd);
  assign clock = ~(clock_b | pd);

  // NON-OVERLAP LATCH
  // Each request passes its clock while the other phase's late output is low, as the pass gates do.
  assign request1 = clock & ~p2;
  assign request2 = clock_b & ~p1;

  // RC DELAYS
  // The delays are the transistor generator's smallest, for simulation only. Synthesis ignores them.
  assign #(GAP_NS) early1_b = ~request1;
  assign early1 = ~early1_b;
  assign #(LEAD_NS) late1_b = ~early1;
  assign late1 = ~late1_b;

  assign #(GAP_NS) early2_b = ~request2;
  assign early2 = ~early2_b;
  assign #(LEAD_NS) late2_b = ~early2;
  assign late2 = ~late2_b;

  // DRIVERS
  assign p1e = ~early1_b;
  assign p1eb = ~early1;
  assign p1 = ~late1_b;
  assign p1b = ~late1;

  assign p2e = ~early2_b;
  assign p2eb = ~early2;
  assign p2 = ~late2_b;
  assign p2b = ~late2;

endmodule
