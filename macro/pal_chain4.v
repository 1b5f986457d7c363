// pal_chain4: four-stage PFAL chain

module pal_chain4 (A, A_N, B, B_N, C, C_N, D, D_N, PC0, PC1, PC2, PC3, Y, Y_N, Z, Z_N, VDD, VSS);
  input A, A_N, B, B_N, C, C_N, D, D_N;
  input PC0, PC1, PC2, PC3;
  output Y, Y_N, Z, Z_N;
  inout VDD, VSS;

  wire e1, e1_n, p1, p1_n, d1, d1_n;
  wire m2, m2_n, d2, d2_n;
  wire r3, r3_n, m3, m3_n;
  wire hi, lo, spare_y, spare_y_n;

  // stage 1 on PC0
  // The xor's output rails are taken crossed, so e1 = A XNOR B.
  pfal_xor2 s1_xnor (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .PC(PC0), .Y(e1_n), .Y_N(e1), .VDD(VDD), .VSS(VSS));
  pfal_and2 s1_and (.A(B), .A_N(B_N), .B(C), .B_N(C_N), .PC(PC0), .Y(p1), .Y_N(p1_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s1_bufd (.A(D), .A_N(D_N), .PC(PC0), .Y(d1), .Y_N(d1_n), .VDD(VDD), .VSS(VSS));

  // stage 2 on PC1
  pfal_mux2 s2_mux (.A(e1), .A_N(e1_n), .B(p1), .B_N(p1_n), .S(d1), .S_N(d1_n), .PC(PC1), .Y(m2), .Y_N(m2_n),
                    .VDD(VDD), .VSS(VSS));
  pfal_buf s2_bufd (.A(d1), .A_N(d1_n), .PC(PC1), .Y(d2), .Y_N(d2_n), .VDD(VDD), .VSS(VSS));

  // stage 3 on PC2
  // The spare sits idle with its PC and inputs on the tie's LO, and the tiler puts it in this stage
  // because it is listed here.
  pfal_and2 s3_and (.A(m2), .A_N(m2_n), .B(d2), .B_N(d2_n), .PC(PC2), .Y(r3), .Y_N(r3_n), .VDD(VDD), .VSS(VSS));
  pfal_buf s3_buf (.A(m2), .A_N(m2_n), .PC(PC2), .Y(m3), .Y_N(m3_n), .VDD(VDD), .VSS(VSS));
  spare_pfal_and2 s3_spare (.A(lo), .A_N(lo), .B(lo), .B_N(lo), .PC(lo), .Y(spare_y), .Y_N(spare_y_n),
                            .VDD(VDD), .VSS(VSS));
  tie tie0 (.HI(hi), .LO(lo), .VDD(VDD), .VSS(VSS));

  // stage 4 on PC3
  // Y = D ? B & C : A XNOR B and Z = B & C & D, one period after the word entered on PC0.
  pfal_buf s4_buf (.A(m3), .A_N(m3_n), .PC(PC3), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
  pfal_buf s4_bufz (.A(r3), .A_N(r3_n), .PC(PC3), .Y(Z), .Y_N(Z_N), .VDD(VDD), .VSS(VSS));
endmodule
