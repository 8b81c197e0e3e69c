// Ring-domain counter of clk_div edges inside the synchronized window.
module edge_counter (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        window,        // reference domain
    output logic [15:0] hold_count,
    output logic        ready_toggle
);

    logic        window_sync;
    logic        window_last;
    logic [15:0] count;

    bit_synchronizer window_synchronizer (
        .clk      (clk),
        .reset_n  (reset_n),
        .data_in  (window),
        .data_out (window_sync)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            window_last <= 1'b0;
        else
            window_last <= window_sync;
    end

    // COUNT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (window_sync && !window_last)
            count <= 16'd1;
        else if (window_sync && count != 16'hFFFF)
            count <= count + 16'd1;
    end

    // HOLD AND HANDSHAKE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hold_count   <= '0;
            ready_toggle <= 1'b0;
        end else if (!window_sync && window_last) begin
            hold_count   <= count;
            ready_toggle <= ~ready_toggle;
        end
    end

endmodule
