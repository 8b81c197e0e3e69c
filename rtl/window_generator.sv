// Measurement window of 16 or 8192 cycles with a gap of 8 or 64 cycles.
module window_generator (
    input  logic clk,
    input  logic reset_n,
    input  logic long_select,   // synchronized win_long
    input  logic long_gap,      // static ratio pin
    output logic window
);

    localparam logic [12:0] SHORT_LAST = 13'd15;
    localparam logic [12:0] LONG_LAST  = 13'd8191;
    localparam logic [12:0] GAP_LAST   = 13'd7;
    localparam logic [12:0] LONG_GAP_LAST = 13'd63;

    // The counter leaves reset two counts short of the short gap's end, and
    // the first gap is the short one in both modes, so the first window opens
    // on the third clock after reset release. By then the win_long
    // synchronizer holds the real input instead of its reset value.
    localparam logic [12:0] START_COUNT = GAP_LAST - 13'd2;

    // On clk_div_b at 125 MHz eight cycles are 64 ns, while the code loads
    // up to three clk_div and three ref_clk cycles after a window falls,
    // 350 ns at 15 MHz and 467 ns with one metastable cycle in each
    // synchronizer. The ratio mode takes 64 cycles, 512 ns at 125 MHz.
    logic [12:0] gap_last;
    logic        first_gap;

    assign gap_last = (long_gap && !first_gap) ? LONG_GAP_LAST : GAP_LAST;

    logic [12:0] count;
    (* bench_role = "long_window" *) logic long_window;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window      <= 1'b0;
            count       <= START_COUNT;
            long_window <= 1'b0;
            first_gap   <= 1'b1;
        end else if (!window) begin
            if (count >= gap_last) begin
                window      <= 1'b1;
                count       <= '0;
                long_window <= long_select;
                first_gap   <= 1'b0;
            end else begin
                count <= count + 13'd1;
            end
        end else begin
            if (count >= (long_window ? LONG_LAST : SHORT_LAST)) begin
                window <= 1'b0;
                count  <= '0;
            end else begin
                count <= count + 13'd1;
            end
        end
    end

endmodule
