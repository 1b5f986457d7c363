// wrong_pin: a pfal_buf given a pin it does not have

module wrong_pin (A, A_N, B, PC, Y, Y_N, VDD, VSS);
  input A, A_N, B, PC;
  output Y, Y_N;
  inout VDD, VSS;

  pfal_buf x0 (.A(A), .A_N(A_N), .B(B), .PC(PC), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
endmodule
