// open_pin: a pfal_buf with Y_N left out

module open_pin (A, A_N, PC, Y, VDD, VSS);
  input A, A_N, PC;
  output Y;
  inout VDD, VSS;

  pfal_buf x0 (.A(A), .A_N(A_N), .PC(PC), .Y(Y), .VDD(VDD), .VSS(VSS));
endmodule
