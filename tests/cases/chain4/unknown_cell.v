// unknown_cell: an instance of a cell with no schematic

module unknown_cell (A, A_N, B, B_N, PC, Y, Y_N, VDD, VSS);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
  inout VDD, VSS;

  pfal_nor2 x0 (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .PC(PC), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
endmodule
