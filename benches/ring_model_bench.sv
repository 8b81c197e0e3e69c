// Ring models around the window counter logic: code sweep, one long window or one ratio window.
`timescale 1ns / 1fs

module ring_model_bench #(
    parameter real   BASE_PERIOD_S     = 0.0,
    parameter real   SPAN_PERIOD_S     = 0.0,
    parameter real   ALPHA             = 0.0,
    parameter real   ALPHA_SLOPE_PER_K = 0.0,
    parameter real   VT_V              = 0.0,
    parameter real   VT_SLOPE_V_PER_K  = 0.0,
    parameter        LOAD_FILE         = "",
    parameter real   RING_A_OFFSET     = 0.0,
    parameter real   RING_B_OFFSET     = 0.0
);

    localparam realtime REFERENCE_HALF_NS = 25.0;   // 20 MHz
    localparam realtime ENABLE_NS         = 110.0;
    localparam realtime WATCHDOG_NS       = 2 * 8200 * 2 * REFERENCE_HALF_NS;

    logic        ref_clk = 1'b0;
    logic        en;
    logic        win_long = 1'b0;
    logic        ratio = 1'b0;
    logic [2:0]  coarse = '0;
    logic [3:0]  fine = '0;
    logic [6:0]  trim_coarse;
    logic [14:0] trim_fine;
    logic [15:0] code;
    logic        done;
    logic        clk_div;
    logic        clk_div_b;
    logic        ring_en;
    logic        ref_en;
    logic        ref_off;
    real         vdd;
    real         temp_c;
    real         frequency_hz;
    real         frequency_b_hz;

    longint      divided_edges = 0;
    realtime     first_edge_ns;
    realtime     last_edge_ns;
    longint      divided_b_edges = 0;
    realtime     first_b_edge_ns;
    realtime     last_b_edge_ns;

    ring_monitor_logic logic_under_test (.*);

    ring_model #(
        .BASE_PERIOD_S     (BASE_PERIOD_S),
        .SPAN_PERIOD_S     (SPAN_PERIOD_S),
        .ALPHA             (ALPHA),
        .ALPHA_SLOPE_PER_K (ALPHA_SLOPE_PER_K),
        .VT_V              (VT_V),
        .VT_SLOPE_V_PER_K  (VT_SLOPE_V_PER_K),
        .LOAD_FILE         (LOAD_FILE),
        .FREQUENCY_OFFSET  (RING_A_OFFSET)
    ) ring (
        .en           (ring_en),
        .trim_coarse  (trim_coarse),
        .trim_fine    (trim_fine),
        .vdd          (vdd),
        .temp_c       (temp_c),
        .frequency_hz (frequency_hz),
        .clk_div      (clk_div)
    );

    // Ring B, the reference ring, on the same law and trim lines, enabled
    // by the logic in ratio mode alone. In ratio mode the logic starts both
    // rings together after the trim lines' precondition.
    ring_model #(
        .BASE_PERIOD_S     (BASE_PERIOD_S),
        .SPAN_PERIOD_S     (SPAN_PERIOD_S),
        .ALPHA             (ALPHA),
        .ALPHA_SLOPE_PER_K (ALPHA_SLOPE_PER_K),
        .VT_V              (VT_V),
        .VT_SLOPE_V_PER_K  (VT_SLOPE_V_PER_K),
        .LOAD_FILE         (LOAD_FILE),
        .FREQUENCY_OFFSET  (RING_B_OFFSET)
    ) ring_reference (
        .en           (ref_en),
        .trim_coarse  (trim_coarse),
        .trim_fine    (trim_fine),
        .vdd          (vdd),
        .temp_c       (temp_c),
        .frequency_hz (frequency_b_hz),
        .clk_div      (clk_div_b)
    );

    always #(REFERENCE_HALF_NS) ref_clk = ~ref_clk;

    always @(posedge clk_div) begin
        if (divided_edges == 0)
            first_edge_ns = $realtime;
        last_edge_ns  = $realtime;
        divided_edges = divided_edges + 1;
    end

    always @(posedge clk_div_b) begin
        if (divided_b_edges == 0)
            first_b_edge_ns = $realtime;
        last_b_edge_ns  = $realtime;
        divided_b_edges = divided_b_edges + 1;
    end

    // SWEEP, LONG WINDOW AND RATIO WINDOW
    initial begin
        string mode;
        int    trim_code;

        // The logic resets on a falling en, which an initial value does not give.
        en = 1'b0;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "ring_model_bench: no +mode=sweep, +mode=long or +mode=ratio");
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp_c))
            $fatal(1, "ring_model_bench: no +vdd= or +temp=");

        if (mode == "sweep") begin
            for (trim_code = 0; trim_code < 128; trim_code++) begin
                {coarse, fine} = trim_code[6:0];
                #1;
                if (!(frequency_hz > 0.0))
                    $fatal(1, "ring_model_bench: no frequency at code %0d", trim_code);
                $display("sweep %0d %0d %.17e", trim_code, ring.code, frequency_hz);
            end
            $finish;
        end

        if (mode != "long" && mode != "ratio")
            $fatal(1, "ring_model_bench: unknown mode %s", mode);
        if (!$value$plusargs("code=%d", trim_code) || trim_code < 0 || trim_code > 127)
            $fatal(1, "ring_model_bench: no +code= from 0 to 127");

        // The window is long from the first one on, because win_long is
        // high before en rises. In ratio mode it is 8192 cycles of ring B's
        // clk_div_b.
        {coarse, fine} = trim_code[6:0];
        win_long = 1'b1;
        ratio = (mode == "ratio");
        #(ENABLE_NS);
        en = 1'b1;
        @(posedge done);
        @(negedge ref_clk);
        if (ratio)
            $display("ratio %0d %0d %0d %.17e %.17e %.17e %0d %.17e %.17e %.17e", trim_code, code,
                     divided_edges, first_edge_ns, last_edge_ns, frequency_hz,
                     divided_b_edges, first_b_edge_ns, last_b_edge_ns, frequency_b_hz);
        else
            $display("long %0d %0d %0d %.17e %.17e %.17e", trim_code, code, divided_edges,
                     first_edge_ns, last_edge_ns, frequency_hz);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "ring_model_bench: done never rose");
    end

endmodule
