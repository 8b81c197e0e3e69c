// Reset test case: every output is tied low, so done never rises.
module ring_monitor_logic (ref_clk, clk_div, en, win_long, coarse, fine, trim_coarse, trim_fine, code, done);
  input ref_clk;
  input clk_div;
  input en;
  input win_long;
  input [2:0] coarse;
  input [3:0] fine;
  output [6:0] trim_coarse;
  output [14:0] trim_fine;
  output [15:0] code;
  output done;
  wire zero;

  sg13g2_tielo low (.L_LO(zero));

  assign trim_coarse = {7{zero}};
  assign trim_fine = {15{zero}};
  assign code = {16{zero}};
  assign done = zero;
endmodule
