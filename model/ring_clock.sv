// Divided ring clock whose every edge is placed from absolute time.
`timescale 1ns / 1fs

module ring_clock (
    input  logic en,
    input  real  frequency_hz,
    output logic clk_div
);

    // Each edge is the origin plus a whole number of half periods, so the
    // delay's rounding to the time grid never adds up over a long window.
    // A new frequency takes effect from the next edge on.
    realtime origin_ns;
    realtime half_period_ns;
    longint  edges;

    initial clk_div = 1'b0;

    always @(posedge en) begin : running
        origin_ns      = $realtime;
        half_period_ns = 0.5e9 / frequency_hz;
        edges          = 0;
        while (en) begin
            if (!(frequency_hz > 0.0))
                $fatal(1, "ring_clock: frequency %g Hz", frequency_hz);
            if (0.5e9 / frequency_hz != half_period_ns) begin
                origin_ns      = origin_ns + edges * half_period_ns;
                half_period_ns = 0.5e9 / frequency_hz;
                edges          = 0;
            end
            edges = edges + 1;
            #(origin_ns + edges * half_period_ns - $realtime);
            clk_div = ~clk_div;
        end
    end

    always @(negedge en) begin
        disable running;
        clk_div = 1'b0;
    end

endmodule
