// First four-phase block of umtuck cells

module first (a, b, c, d, s, PC0, PC1, PC2, PC3, y, y_n, f, f_n, x, x_n);
  input a, b, c, d, s;
  input PC0, PC1, PC2, PC3;
  output y, y_n, f, f_n, x, x_n;

  wire a_n, b_n, c_n, d_n, sel, sel_n, mode, mode_n;
  wire ab, ab_n, cd, cd_n, s0, s0_n;
  wire m1, m1_n, cd1, cd1_n, s1, s1_n;
  wire q2, q2_n, m2, m2_n, s2, s2_n;

  // complement rails of the static inputs
  umt_inv_1 inv_a (.A(a), .Y(a_n));
  umt_inv_1 inv_b (.A(b), .Y(b_n));
  umt_inv_1 inv_c (.A(c), .Y(c_n));
  umt_inv_1 inv_d (.A(d), .Y(d_n));
  umt_inv_1 inv_s (.A(sel), .Y(sel_n));

  // the select's static fan-out, and a constant high pair
  umt_buf_2 buf_s (.A(s), .X(sel));
  umt_tie_1 tie_mode (.HI(mode), .LO(mode_n));

  // phase 0
  umt_pfal_and2_1 p0_and_ab (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(PC0), .Y(ab), .Y_N(ab_n));
  umt_pfal_and2_1 p0_and_cd (.A(c), .A_N(c_n), .B(d), .B_N(d_n), .PC(PC0), .Y(cd), .Y_N(cd_n));
  umt_pfal_and2_1 p0_and_s (.A(sel), .A_N(sel_n), .B(mode), .B_N(mode_n), .PC(PC0), .Y(s0), .Y_N(s0_n));

  // phase 1
  umt_pfal_mux2_1 p1_mux (.A0(ab), .A0_N(ab_n), .A1(cd), .A1_N(cd_n), .S(s0), .S_N(s0_n), .PC(PC1), .Y(m1), .Y_N(m1_n));
  umt_2n2n2p_buf_1 p1_buf_cd (.A(cd), .A_N(cd_n), .PC(PC1), .Y(cd1), .Y_N(cd1_n));
  umt_pfal_buf_1 p1_buf_s (.A(s0), .A_N(s0_n), .PC(PC1), .Y(s1), .Y_N(s1_n));

  // phase 2
  umt_pfal_and2_1 p2_and (.A(m1), .A_N(m1_n), .B(cd1), .B_N(cd1_n), .PC(PC2), .Y(q2), .Y_N(q2_n));
  umt_pfal_buf_1 p2_buf_m (.A(m1), .A_N(m1_n), .PC(PC2), .Y(m2), .Y_N(m2_n));
  umt_ecrl_buf_1 p2_buf_s (.A(s1), .A_N(s1_n), .PC(PC2), .Y(s2), .Y_N(s2_n));

  // phase 3
  umt_pfal_mux2_1 p3_mux (.A0(q2), .A0_N(q2_n), .A1(m2), .A1_N(m2_n), .S(s2), .S_N(s2_n), .PC(PC3), .Y(y), .Y_N(y_n));
  umt_pfal_xor2_1 p3_xor (.A(q2), .A_N(q2_n), .B(m2), .B_N(m2_n), .PC(PC3), .Y(x), .Y_N(x_n));
  umt_pfal_ao21_1 p3_ao (.A1(m2), .A1_N(m2_n), .A2(s2_n), .A2_N(s2), .B1(q2), .B1_N(q2_n), .PC(PC3), .Y(f), .Y_N(f_n));
endmodule
