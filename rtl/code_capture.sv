// Reference-domain capture of the held count on each ready toggle.
module code_capture (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        ready_toggle,  // ring domain
    input  logic [15:0] hold_count,    // ring domain, stable between toggles
    output logic [15:0] code,
    output logic        done
);

    logic toggle_sync;
    logic toggle_last;

    bit_synchronizer toggle_synchronizer (
        .clk      (clk),
        .reset_n  (reset_n),
        .data_in  (ready_toggle),
        .data_out (toggle_sync)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            toggle_last <= 1'b0;
            code        <= '0;
            done        <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last) begin
                code <= hold_count;
                done <= 1'b1;
            end
        end
    end

endmodule
