// pfal_xor2 model

`timescale 1ns/1ps

module pfal_xor2 (A, A_N, B, B_N, PC, Y, Y_N, VDD, VSS);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
  inout VDD, VSS;

  reg q;

  // capture on the rising power clock
  // Inputs that are not complementary leave the latch undecided, so q becomes x.
  always @(posedge PC)
    q <= (A !== A_N && B !== B_N) ? A ^ B : 1'bx;

  // one rail follows PC up, the other stays low
  assign Y = PC & q;
  assign Y_N = PC & ~q;
endmodule
