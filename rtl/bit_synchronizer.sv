// Two-flop synchronizer for a single level signal.
module bit_synchronizer (
    input  logic clk,
    input  logic reset_n,
    input  logic data_in,
    output logic data_out
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], data_in};
    end

    assign data_out = stages[1];

endmodule
