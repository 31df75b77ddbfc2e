module tiny (clk, rst_n, d, q_h);
  input clk;
  input rst_n;
  input d;
  output q_h;

  wire d_n;
  wire q0;
  wire q0_buf;
  wire q1;

  sg13g2_inv_1 u_inv (.A(d), .Y(d_n));
  sg13g2_dfrbp_1 u_first (.CLK(clk), .D(d_n), .RESET_B(rst_n), .Q(q0), .Q_N());
  sg13g2_bogus_1 u_buf (.A(q0), .X(q0_buf));
  sg13g2_dfrbp_1 u_second (.CLK(clk), .D(q0_buf), .RESET_B(rst_n), .Q(q1), .Q_N());
  lsup_xc_x1 u_shift (.A(q1), .X(q_h));
endmodule
