// Written by write_verilog -include_pwr_gnd in block/flow.tcl (make block); fill instances after the first three cut
module first (PC0,
    PC1,
    PC2,
    PC3,
    a,
    b,
    c,
    d,
    f,
    f_n,
    s,
    x,
    x_n,
    y,
    y_n,
    VGND,
    VPWR);
 input PC0;
 input PC1;
 input PC2;
 input PC3;
 input a;
 input b;
 input c;
 input d;
 output f;
 output f_n;
 input s;
 output x;
 output x_n;
 output y;
 output y_n;
 inout VGND;
 inout VPWR;

 wire a_n;
 wire ab;
 wire ab_n;
 wire b_n;
 wire c_n;
 wire cd;
 wire cd1;
 wire cd1_n;
 wire cd_n;
 wire d_n;
 wire m1;
 wire m1_n;
 wire m2;
 wire m2_n;
 wire mode;
 wire mode_n;
 wire q2;
 wire q2_n;
 wire s0;
 wire s0_n;
 wire s1;
 wire s1_n;
 wire s2;
 wire s2_n;
 wire sel;
 wire sel_n;

 umt_fill_1 FILLER_0_1 ();
 umt_fill_1 FILLER_0_2 ();
 umt_fill_1 FILLER_0_21 ();
 umt_tap_1 PHY_EDGE_ROW_0_Left_7 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_0_Right_0 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_1_Left_8 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_1_Right_1 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_2_Left_9 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_2_Right_2 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_3_Left_10 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_3_Right_3 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_4_Left_11 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_4_Right_4 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_5_Left_12 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_5_Right_5 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_6_Left_13 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 PHY_EDGE_ROW_6_Right_6 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 TAP_TAPCELL_ROW_0_14 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 TAP_TAPCELL_ROW_2_15 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 TAP_TAPCELL_ROW_4_16 (.VGND(VGND),
    .VPWR(VPWR));
 umt_tap_1 TAP_TAPCELL_ROW_6_17 (.VGND(VGND),
    .VPWR(VPWR));
 umt_buf_2 buf_s (.A(s),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .X(sel));
 umt_inv_1 inv_a (.A(a),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(a_n));
 umt_inv_1 inv_b (.A(b),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(b_n));
 umt_inv_1 inv_c (.A(c),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(c_n));
 umt_inv_1 inv_d (.A(d),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(d_n));
 umt_inv_1 inv_s (.A(sel),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(sel_n));
 umt_pfal_and2_1 p0_and_ab (.A(a),
    .A_N(a_n),
    .B(b),
    .B_N(b_n),
    .PC(PC0),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(ab),
    .Y_N(ab_n));
 umt_pfal_and2_1 p0_and_cd (.A(c),
    .A_N(c_n),
    .B(d),
    .B_N(d_n),
    .PC(PC0),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(cd),
    .Y_N(cd_n));
 umt_pfal_and2_1 p0_and_s (.A(sel),
    .A_N(sel_n),
    .B(mode),
    .B_N(mode_n),
    .PC(PC0),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(s0),
    .Y_N(s0_n));
 umt_2n2n2p_buf_1 p1_buf_cd (.A(cd),
    .A_N(cd_n),
    .PC(PC1),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(cd1),
    .Y_N(cd1_n));
 umt_pfal_buf_1 p1_buf_s (.A(s0),
    .A_N(s0_n),
    .PC(PC1),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(s1),
    .Y_N(s1_n));
 umt_pfal_mux2_1 p1_mux (.A0(ab),
    .A0_N(ab_n),
    .A1(cd),
    .A1_N(cd_n),
    .PC(PC1),
    .S(s0),
    .S_N(s0_n),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(m1),
    .Y_N(m1_n));
 umt_pfal_and2_1 p2_and (.A(m1),
    .A_N(m1_n),
    .B(cd1),
    .B_N(cd1_n),
    .PC(PC2),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(q2),
    .Y_N(q2_n));
 umt_pfal_buf_1 p2_buf_m (.A(m1),
    .A_N(m1_n),
    .PC(PC2),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(m2),
    .Y_N(m2_n));
 umt_ecrl_buf_1 p2_buf_s (.A(s1),
    .A_N(s1_n),
    .PC(PC2),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(s2),
    .Y_N(s2_n));
 umt_pfal_ao21_1 p3_ao (.A1(m2),
    .A1_N(m2_n),
    .A2(s2_n),
    .A2_N(s2),
    .B1(q2),
    .B1_N(q2_n),
    .PC(PC3),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(f),
    .Y_N(f_n));
 umt_pfal_mux2_1 p3_mux (.A0(q2),
    .A0_N(q2_n),
    .A1(m2),
    .A1_N(m2_n),
    .PC(PC3),
    .S(s2),
    .S_N(s2_n),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(y),
    .Y_N(y_n));
 umt_pfal_xor2_1 p3_xor (.A(q2),
    .A_N(q2_n),
    .B(m2),
    .B_N(m2_n),
    .PC(PC3),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(x),
    .Y_N(x_n));
 umt_tie_1 tie_mode (.HI(mode),
    .LO(mode_n),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
endmodule
