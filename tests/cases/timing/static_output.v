// An output driven by a static gate

module static_output (a, PC0, PC1, PC2, PC3, y, y_n, z);
  input a;
  input PC0, PC1, PC2, PC3;
  output y, y_n, z;

  wire a_n;

  umt_inv_1 inv_a (.A(a), .Y(a_n));
  umt_pfal_buf_1 p0_buf (.A(a), .A_N(a_n), .PC(PC0), .Y(y), .Y_N(y_n));
  umt_inv_1 inv_z (.A(a_n), .Y(z));
endmodule
