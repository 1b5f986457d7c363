// case_clash: two nets that only case tells apart

module case_clash (A, A_N, PC0, PC1, Y, Y_N, VDD, VSS);
  input A, A_N, PC0, PC1;
  output Y, Y_N;
  inout VDD, VSS;

  wire m, M;

  pfal_buf x0 (.A(A), .A_N(A_N), .PC(PC0), .Y(m), .Y_N(M), .VDD(VDD), .VSS(VSS));
  pfal_buf x1 (.A(m), .A_N(M), .PC(PC1), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
endmodule
