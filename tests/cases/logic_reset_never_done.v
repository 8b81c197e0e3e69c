// Reset test case: every output is tied low, so done never rises.
`include "tests/cases/logic_reset_ports.vh"
  wire zero;

  sg13g2_tielo low (.L_LO(zero));

  assign trim_coarse = {7{zero}};
  assign trim_fine = {15{zero}};
  assign code = {16{zero}};
  assign done = zero;
  assign ring_en = zero;
  assign ref_en = zero;
  assign ref_off = zero;
endmodule
