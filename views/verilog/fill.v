// fill model

`timescale 1ns/1ps

// rails, wells and oxide only, no logic
module fill (VDD, VSS);
  inout VDD, VSS;
endmodule
