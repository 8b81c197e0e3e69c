// Binary to thermometer decoder for static trim words.
module thermometer_decoder #(
    parameter int BITS = 3
) (
    input  logic [BITS-1:0]        value,
    output logic [(1<<BITS)-2:0]   thermometer
);

    always_comb begin
        for (int k = 0; k < (1 << BITS) - 1; k++)
            thermometer[k] = (value > k);
    end

endmodule
