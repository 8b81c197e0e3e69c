// Reference-domain measurement window of 16 or 8192 cycles with an 8-cycle gap.
module window_generator (
    input  logic clk,
    input  logic reset_n,
    input  logic long_select,   // synchronized win_long
    output logic window
);

    localparam logic [12:0] SHORT_LAST = 13'd15;
    localparam logic [12:0] LONG_LAST  = 13'd8191;
    localparam logic [12:0] GAP_LAST   = 13'd7;

    // The counter leaves reset two counts short of the gap end, so the first
    // window opens on the third clock after reset release. By then the
    // win_long synchronizer holds the real input instead of its reset value.
    localparam logic [12:0] START_COUNT = GAP_LAST - 13'd2;

    logic [12:0] count;
    (* bench_role = "long_window" *) logic long_window;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window      <= 1'b0;
            count       <= START_COUNT;
            long_window <= 1'b0;
        end else if (!window) begin
            if (count >= GAP_LAST) begin
                window      <= 1'b1;
                count       <= '0;
                long_window <= long_select;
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
