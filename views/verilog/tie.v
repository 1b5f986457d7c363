// tie model

`timescale 1ns/1ps

module tie (HI, LO, VDD, VSS);
  output HI, LO;
  inout VDD, VSS;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
