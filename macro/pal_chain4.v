// pal_chain4: four-stage PFAL chain

module pal_chain4 (A, A_N, B, B_N, C, C_N, D, D_N, PC0, PC1, PC2, PC3, Y, Y_N, Z, Z_N, VDD, VSS);
  input A, A_N, B, B_N, C, C_N, D, D_N;
  input PC0, PC1, PC2, PC3;
  output Y, Y_N, Z, Z_N;
  inout VDD, VSS;

  wire p1, p1_n, c1, c1_n, d1, d1_n;
  wire p2, p2_n, d2, d2_n;
  wire p3, p3_n, q3, q3_n;
  wire hi, lo;

  // stage 1 on PC0
  pfal_and2 s1_and (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .PC(PC0), .Y(p1), .Y_N(p1_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s1_bufc (.A(C), .A_N(C_N), .PC(PC0), .Y(c1), .Y_N(c1_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s1_bufd (.A(D), .A_N(D_N), .PC(PC0), .Y(d1), .Y_N(d1_n), .VDD(VDD), .VSS(VSS));

  // stage 2 on PC1
  pfal_and2 s2_and (.A(p1), .A_N(p1_n), .B(c1), .B_N(c1_n), .PC(PC1), .Y(p2), .Y_N(p2_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s2_bufd (.A(d1), .A_N(d1_n), .PC(PC1), .Y(d2), .Y_N(d2_n), .VDD(VDD), .VSS(VSS));

  // stage 3 on PC2
  pfal_and2 s3_and (.A(p2), .A_N(p2_n), .B(d2), .B_N(d2_n), .PC(PC2), .Y(p3), .Y_N(p3_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s3_buf (.A(p2), .A_N(p2_n), .PC(PC2), .Y(q3), .Y_N(q3_n), .VDD(VDD), .VSS(VSS));

  // stage 4 on PC3
  // Y = A & B & C & D and Z = A & B & C, one period after the word entered on PC0. The tie holds the
  // unused input of s4_and at 1.
  pfal_buf s4_buf (.A(p3), .A_N(p3_n), .PC(PC3), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
  pfal_and2 s4_and (.A(q3), .A_N(q3_n), .B(hi), .B_N(lo), .PC(PC3), .Y(Z), .Y_N(Z_N), .VDD(VDD), .VSS(VSS));
  tie tie0 (.HI(hi), .LO(lo), .VDD(VDD), .VSS(VSS));
endmodule
