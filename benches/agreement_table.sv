// Typed out by benches/stimulus.py for the agreement bench; edit the script, not this file.
module stimulus_table (
  input  logic [9:0]          index,
  output logic [9:0]          length,
  output logic [3:0]          tail,
  output logic signed [11:0]  idle,
  output logic signed [11:0]  level
);

  assign length = 10'd105;
  assign tail   = 4'd4;
  assign idle   = -12'sd800;

  always_comb
    case (index)
      10'd0: level = -12'sd569;
      10'd1: level = -12'sd565;
      10'd2: level = -12'sd561;
      10'd3: level = -12'sd557;
      10'd4: level = -12'sd553;
      10'd5: level = -12'sd549;
      10'd6: level = -12'sd545;
      10'd7: level = -12'sd489;
      10'd8: level = -12'sd485;
      10'd9: level = -12'sd481;
      10'd10: level = -12'sd477;
      10'd11: level = -12'sd473;
      10'd12: level = -12'sd469;
      10'd13: level = -12'sd465;
      10'd14: level = -12'sd409;
      10'd15: level = -12'sd405;
      10'd16: level = -12'sd401;
      10'd17: level = -12'sd397;
      10'd18: level = -12'sd393;
      10'd19: level = -12'sd389;
      10'd20: level = -12'sd385;
      10'd21: level = -12'sd329;
      10'd22: level = -12'sd325;
      10'd23: level = -12'sd321;
      10'd24: level = -12'sd317;
      10'd25: level = -12'sd313;
      10'd26: level = -12'sd309;
      10'd27: level = -12'sd305;
      10'd28: level = -12'sd249;
      10'd29: level = -12'sd245;
      10'd30: level = -12'sd241;
      10'd31: level = -12'sd237;
      10'd32: level = -12'sd233;
      10'd33: level = -12'sd229;
      10'd34: level = -12'sd225;
      10'd35: level = -12'sd169;
      10'd36: level = -12'sd165;
      10'd37: level = -12'sd161;
      10'd38: level = -12'sd157;
      10'd39: level = -12'sd153;
      10'd40: level = -12'sd149;
      10'd41: level = -12'sd145;
      10'd42: level = -12'sd89;
      10'd43: level = -12'sd85;
      10'd44: level = -12'sd81;
      10'd45: level = -12'sd77;
      10'd46: level = -12'sd73;
      10'd47: level = -12'sd69;
      10'd48: level = -12'sd65;
      10'd49: level = -12'sd9;
      10'd50: level = -12'sd5;
      10'd51: level = -12'sd1;
      10'd52: level = 12'sd3;
      10'd53: level = 12'sd7;
      10'd54: level = 12'sd11;
      10'd55: level = 12'sd15;
      10'd56: level = 12'sd71;
      10'd57: level = 12'sd75;
      10'd58: level = 12'sd79;
      10'd59: level = 12'sd83;
      10'd60: level = 12'sd87;
      10'd61: level = 12'sd91;
      10'd62: level = 12'sd95;
      10'd63: level = 12'sd151;
      10'd64: level = 12'sd155;
      10'd65: level = 12'sd159;
      10'd66: level = 12'sd163;
      10'd67: level = 12'sd167;
      10'd68: level = 12'sd171;
      10'd69: level = 12'sd175;
      10'd70: level = 12'sd231;
      10'd71: level = 12'sd235;
      10'd72: level = 12'sd239;
      10'd73: level = 12'sd243;
      10'd74: level = 12'sd247;
      10'd75: level = 12'sd251;
      10'd76: level = 12'sd255;
      10'd77: level = 12'sd311;
      10'd78: level = 12'sd315;
      10'd79: level = 12'sd319;
      10'd80: level = 12'sd323;
      10'd81: level = 12'sd327;
      10'd82: level = 12'sd331;
      10'd83: level = 12'sd335;
      10'd84: level = 12'sd391;
      10'd85: level = 12'sd395;
      10'd86: level = 12'sd399;
      10'd87: level = 12'sd403;
      10'd88: level = 12'sd407;
      10'd89: level = 12'sd411;
      10'd90: level = 12'sd415;
      10'd91: level = 12'sd471;
      10'd92: level = 12'sd475;
      10'd93: level = 12'sd479;
      10'd94: level = 12'sd483;
      10'd95: level = 12'sd487;
      10'd96: level = 12'sd491;
      10'd97: level = 12'sd495;
      10'd98: level = 12'sd551;
      10'd99: level = 12'sd555;
      10'd100: level = 12'sd559;
      10'd101: level = 12'sd563;
      10'd102: level = 12'sd567;
      10'd103: level = 12'sd571;
      10'd104: level = 12'sd575;
      default: level = 12'sd0;
    endcase

endmodule
