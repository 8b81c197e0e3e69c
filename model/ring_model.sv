// Real-number model of the trimmed ring and its divide-by-four.
`timescale 1ns / 1fs

module ring_model #(
    parameter real   BASE_PERIOD_S     = 0.0,  // code 0 period, 1.2 V, 27 C
    parameter real   SPAN_PERIOD_S     = 0.0,  // code 127 less code 0 period, 1.2 V, 27 C
    parameter real   ALPHA             = 0.0,  // drive exponent at 27 C
    parameter real   ALPHA_SLOPE_PER_K = 0.0,
    parameter real   VT_V              = 0.0,  // threshold at 27 C
    parameter real   VT_SLOPE_V_PER_K  = 0.0,
    parameter        LOAD_FILE         = "",   // array load of every code, 0 at code 0 and 1 at code 127
    parameter real   FREQUENCY_OFFSET  = 0.0    // this ring's own relative offset from the law
) (
    input  logic        en,
    input  logic [6:0]  trim_coarse,
    input  logic [14:0] trim_fine,
    input  real         vdd,
    input  real         temp_c,
    output real         frequency_hz,
    output logic        clk_div
);

    localparam real REFERENCE_VDD = 1.2;
    localparam real REFERENCE_C   = 27.0;
    localparam int  CODES         = 128;

    real  load [0:CODES-1];
    logic loaded = 1'b0;
    int   code;
    real  scale;
    real  divided_hz;

    // LOAD TABLE
    // One line a code, "code load", in code order.
    initial begin : read_loads
        int file;
        int index;
        file = $fopen(LOAD_FILE, "r");
        if (file == 0)
            $fatal(1, "ring_model: cannot open load file '%s'", LOAD_FILE);
        for (int line = 0; line < CODES; line++) begin
            if ($fscanf(file, "%d %f\n", index, load[line]) != 2 || index != line)
                $fatal(1, "ring_model: %s has no load for code %0d", LOAD_FILE, line);
        end
        $fclose(file);
        loaded = 1'b1;
    end

    // LAW
    // frequency = (1 + FREQUENCY_OFFSET) / period
    // period = scale(V, T) * (BASE_PERIOD_S + SPAN_PERIOD_S * load(code))
    // scale  = (V / 1.2) * drive(1.2, 27) / drive(V, T)
    // drive  = (V - Vt(T)) ** alpha(T)
    function automatic real threshold(input real temp);
        return VT_V + VT_SLOPE_V_PER_K * (temp - REFERENCE_C);
    endfunction

    function automatic real exponent(input real temp);
        return ALPHA + ALPHA_SLOPE_PER_K * (temp - REFERENCE_C);
    endfunction

    function automatic real drive(input real supply, input real temp);
        return (supply - threshold(temp)) ** exponent(temp);
    endfunction

    // A supply at or below the threshold gives no frequency, and ring_clock
    // stops the simulation if the ring is enabled there. The load table is
    // complete before loaded rises, so the table itself is no trigger.
    always @(trim_coarse, trim_fine, vdd, temp_c, loaded) begin
        code = 16 * $countones(trim_coarse) + $countones(trim_fine);
        if (loaded && vdd > threshold(temp_c) && BASE_PERIOD_S > 0.0 && SPAN_PERIOD_S >= 0.0) begin
            scale        = vdd / REFERENCE_VDD * drive(REFERENCE_VDD, REFERENCE_C) / drive(vdd, temp_c);
            frequency_hz = (1.0 + FREQUENCY_OFFSET) / (scale * (BASE_PERIOD_S + SPAN_PERIOD_S * load[code]));
        end else begin
            frequency_hz = 0.0;
        end
        divided_hz = frequency_hz / 4.0;
    end

    // DIVIDER
    ring_clock divided (
        .en           (en),
        .frequency_hz (divided_hz),
        .clk_div      (clk_div)
    );

endmodule
