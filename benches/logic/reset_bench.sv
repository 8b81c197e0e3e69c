// Reset test of the mapped logic netlist on the kit's cell models.
`timescale 1ns / 1ps

module reset_bench;

    localparam real REF_PERIOD_NS = 50.0;
    localparam real RING_HZ       = 125.0e6;
    localparam real RING_B_HZ     = 100.0e6;
    localparam int  RESET_CYCLES  = 4;
    localparam int  RUN_CYCLES    = 64;        // two short windows and their codes
    localparam int  OUTPUT_BITS   = 7 + 15 + 16 + 1 + 3;

    logic        ref_clk = 1'b0;
    logic        en;                // unknown until the bench drives it low
    logic        clocks_on = 1'b0;
    logic        win_long = 1'b0;
    logic        ratio = 1'b0;
    logic [2:0]  coarse = 3'd5;
    logic [3:0]  fine = 4'd9;
    real         ring_hz = RING_HZ;
    real         ring_b_hz = RING_B_HZ;
    logic        clk_div;
    logic        clk_div_b;
    logic [6:0]  trim_coarse;
    logic [14:0] trim_fine;
    logic [15:0] code;
    logic        done;
    logic        ring_en;
    logic        ref_en;
    logic        ref_off;

    // The ring models run on their own enable, so that clk_div and clk_div_b
    // toggle through the reset as well.
    ring_clock ring (
        .en           (clocks_on),
        .frequency_hz (ring_hz),
        .clk_div      (clk_div)
    );

    ring_clock ring_b (
        .en           (clocks_on),
        .frequency_hz (ring_b_hz),
        .clk_div      (clk_div_b)
    );

    ring_monitor_logic dut (.*);

    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    // UNKNOWN OUTPUTS
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    bit                     sampling = 1'b0;
    int                     samples = 0;

    assign outputs = {trim_coarse, trim_fine, code, done, ring_en, ref_en, ref_off};

    always @(negedge ref_clk)
        if (sampling) begin
            samples++;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    ever_unknown[bit_index] = 1'b1;
        end

    // The monitor mode runs first, then the ratio mode with the window
    // domain on clk_div_b. ratio changes while en is low.
    initial begin
        int   unknown;
        logic monitor_done;
        int   monitor_code;

        #1 en = 1'b0;
        #1 clocks_on = 1'b1;

        // RESET
        @(posedge ref_clk);
        sampling = 1'b1;
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #18.5;
        en = 1'b1;

        // MONITOR MODE
        repeat (RUN_CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        monitor_done = done;
        monitor_code = code;

        // RATIO MODE
        #1 en = 1'b0;
        repeat (RESET_CYCLES) @(posedge ref_clk);
        ratio = 1'b1;
        @(posedge ref_clk);
        #18.5;
        en = 1'b1;
        repeat (RUN_CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        sampling = 1'b0;

        unknown = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown += ever_unknown[bit_index];
        $display("samples %0d, done %b, code %0d in the monitor mode and done %b, code %0d in the ratio mode, each after %0d reference cycles with en high",
                 samples, monitor_done, monitor_code, done, code, RUN_CYCLES);

        // A netlist that never completes a window shows nothing after reset.
        if (unknown == 0 && (monitor_done !== 1'b1 || done !== 1'b1))
            $fatal(1, "reset test: done never rose");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
