// Reset test case: code[1:0] come from flops without a reset that hold their own value.
`include "tests/cases/logic_reset_ports.vh"
  wire zero;
  wire one;
  wire [1:0] held;

  sg13g2_tielo low (.L_LO(zero));
  sg13g2_tiehi high (.L_HI(one));
  sg13g2_dfrbpq_1 hold0 (.CLK(ref_clk), .D(held[0]), .RESET_B(one), .Q(held[0]));
  sg13g2_dfrbpq_1 hold1 (.CLK(clk_div), .D(held[1]), .RESET_B(one), .Q(held[1]));

  assign trim_coarse = {7{zero}};
  assign trim_fine = {15{zero}};
  assign code = {{14{zero}}, held};
  assign done = one;
  assign ring_en = zero;
  assign ref_en = zero;
  assign ref_off = one;
endmodule
