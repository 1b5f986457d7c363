// double_pin: a pfal_buf with A connected twice, the second time to A_N

module double_pin (A, A_N, PC, Y, Y_N, VDD, VSS);
  input A, A_N, PC;
  output Y, Y_N;
  inout VDD, VSS;

  pfal_buf x0 (.A(A), .A(A_N), .PC(PC), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
endmodule
