// tap model

`timescale 1ns/1ps

// well and substrate ties only, no logic
module tap (PC, VDD, VSS);
  input PC;
  inout VDD, VSS;
endmodule
