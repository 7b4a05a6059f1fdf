// Typed out by benches/stimulus.py for the sine bench; edit the script, not this file.
module stimulus_table (
  input  logic [9:0]          index,
  output logic [9:0]          length,
  output logic [3:0]          tail,
  output logic signed [11:0]  idle,
  output logic signed [11:0]  level
);

  assign length = 10'd128;
  assign tail   = 4'd3;
  assign idle   = 12'sd0;

  always_comb
    case (index)
      default: level = 12'sd0;
    endcase

endmodule
