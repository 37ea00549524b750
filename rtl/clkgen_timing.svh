// Timing of the clock generator, shared by its model, its testbenches and tests/test_clkgen.py.

// TRANSISTOR FIGURES
// Floors are the smallest and ceilings the largest figure of clkgen_check at tt, ff_cold and ss_hot
// (tests/test_clkgen.py on 207fb14, one run), rounded outward. The model takes the floors as delays.
localparam real GAP_NS = 7.6;   // nonoverlap_ns, 7.66 at ff_cold
localparam real LEAD_NS = 3.5;  // lead_ns, 3.51 at ff_cold
localparam real SKEW_NS = 0.5;  // skew_ns, 0.42 at ss_hot

// SWITCH LIMITS
// These bound the transistor generator alone and were not taken from a run.
localparam real EDGE_NS = 5.0;  // edge_ns, 10 to 90%
localparam real RAIL_MV = 10.0; // rail_mv
