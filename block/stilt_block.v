// 1.2 V counter whose count enable and reset arrive at 3.3 V and whose count leaves at 3.3 V
module stilt_block (
    input  wire       clk,
    input  wire       rst_n_h,
    input  wire       iso_en,
    input  wire       count_en_h,
    output wire [3:0] count_h
);

  wire       rst_n_low;
  wire       rst_n;
  wire       count_en_low;
  wire       count_en;
  reg  [3:0] count;

  // reset: 3.3 V to 1.2 V, then held asserted while iso_en is low
  lsdn_x1 reset_down (
      .A(rst_n_h),
      .X(rst_n_low)
  );

  iso_and_x1 reset_clamp (
      .A (rst_n_low),
      .EN(iso_en),
      .X (rst_n)
  );

  // count enable: 3.3 V to 1.2 V, then clamped low while iso_en is low
  lsdn_x1 enable_down (
      .A(count_en_h),
      .X(count_en_low)
  );

  iso_and_x1 enable_clamp (
      .A (count_en_low),
      .EN(iso_en),
      .X (count_en)
  );

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 4'd0;
    else if (count_en) count <= count + 4'd1;
  end

  // count: 1.2 V to 3.3 V through both level-up shifters
  lsup_xc_x1 out0 (
      .A(count[0]),
      .X(count_h[0])
  );

  lsup_xc_x1 out1 (
      .A(count[1]),
      .X(count_h[1])
  );

  lsup_ccm_x1 out2 (
      .A(count[2]),
      .X(count_h[2])
  );

  lsup_ccm_x1 out3 (
      .A(count[3]),
      .X(count_h[3])
  );

endmodule
