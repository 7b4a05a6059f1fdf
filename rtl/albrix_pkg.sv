`timescale 1ns/1ps
`default_nettype none

// Constants shared with the benches. benches/stimulus.py reads this file.
package albrix_pkg;

  // CLKD edges from the edge of an evaluation to the edge that loads its code
  localparam int CODE_LATENCY = 2;

endpackage

`default_nettype wire
