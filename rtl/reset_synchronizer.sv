// Asynchronous-assert, synchronous-release reset for one clock domain.
module reset_synchronizer (
    input  logic clk,
    input  logic async_reset_n,
    output logic reset_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge async_reset_n) begin
        if (!async_reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};
    end

    assign reset_n = stages[1];

endmodule
