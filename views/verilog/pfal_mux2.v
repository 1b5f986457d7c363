// pfal_mux2 model

`timescale 1ns/1ps

module pfal_mux2 (A, A_N, B, B_N, S, S_N, PC, Y, Y_N, VDD, VSS);
  input A, A_N, B, B_N, S, S_N, PC;
  output Y, Y_N;
  inout VDD, VSS;

  reg q;

  // capture on the rising power clock
  // Inputs that are not complementary make q x, even the data pair that S leaves unselected and the
  // transistors would ignore.
  always @(posedge PC)
    q <= (A !== A_N && B !== B_N && S !== S_N) ? (S ? B : A) : 1'bx;

  // one rail follows PC up, the other stays low
  assign Y = PC & q;
  assign Y_N = PC & ~q;
endmodule
