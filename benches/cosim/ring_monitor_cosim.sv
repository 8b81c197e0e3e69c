// The Icarus shim cannot step back when ngspice rejects a time step, and
// reports an error whenever it is more than one tick ahead. A 100 ps tick is
// longer than any step that the benches allow, and far shorter than a clock.
`timescale 100ps/100ps

module ring_monitor_cosim (
    input  logic [12:0] digital_in,   // ratio, clk_div_b, win_long, fine[3:0], coarse[2:0], en, clk_div, ref_clk
    output logic [20:0] status_out,   // ring_en, ref_off, ref_en, window, done, code[15:0]
    output logic [21:0] trim_out      // trim_fine[14:0], trim_coarse[6:0]
);

    // The ivlng shim carries at most 32 bits per port, so the outputs are
    // split in two. d_cosim numbers bits across ports in declaration order,
    // MSB first, so the instance still lists one flat output vector.

    logic        ratio;
    logic        clk_div_b;
    logic        win_long;
    logic [3:0]  fine;
    logic [2:0]  coarse;
    logic        en;
    logic        clk_div;
    logic        ref_clk;
    logic [15:0] code;
    logic        done;
    logic [14:0] trim_fine;
    logic [6:0]  trim_coarse;
    logic        ring_en;
    logic        ref_off;
    logic        ref_en;

    assign {ratio, clk_div_b, win_long, fine, coarse, en, clk_div, ref_clk} = digital_in;

    ring_monitor_logic dut (.*);

    assign status_out = {ring_en, ref_off, ref_en, dut.window, done, code};
    assign trim_out   = {trim_fine, trim_coarse};

endmodule
