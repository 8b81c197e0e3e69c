// Ring oscillator frequency monitor logic with trim decoding.
module ring_monitor_logic (
    input  logic        ref_clk,
    input  logic        clk_div,
    input  logic        en,
    input  logic        win_long,
    input  logic [2:0]  coarse,
    input  logic [3:0]  fine,
    output logic [6:0]  trim_coarse,
    output logic [14:0] trim_fine,
    output logic [15:0] code,
    output logic        done
);

    logic ref_clk_gated;
    (* bench_role = "reference_reset" *) logic ref_reset_n;
    logic ring_reset_n;
    logic long_select;
    (* bench_role = "window" *) logic window;
    logic [15:0] hold_count;
    logic ready_toggle;

    // CLOCK GATE
    // A plain AND stops the reference domain while en is low. The runt pulse
    // that can appear when en rises reaches only flops still held in reset.
    assign ref_clk_gated = ref_clk & en;

    // RESETS
    reset_synchronizer ref_reset_synchronizer (
        .clk           (ref_clk_gated),
        .async_reset_n (en),
        .reset_n       (ref_reset_n)
    );

    reset_synchronizer ring_reset_synchronizer (
        .clk           (clk_div),
        .async_reset_n (en),
        .reset_n       (ring_reset_n)
    );

    // REFERENCE DOMAIN
    bit_synchronizer long_synchronizer (
        .clk      (ref_clk_gated),
        .reset_n  (ref_reset_n),
        .data_in  (win_long),
        .data_out (long_select)
    );

    window_generator generator (
        .clk         (ref_clk_gated),
        .reset_n     (ref_reset_n),
        .long_select (long_select),
        .window      (window)
    );

    // RING DOMAIN
    edge_counter counter (
        .clk          (clk_div),
        .reset_n      (ring_reset_n),
        .window       (window),
        .hold_count   (hold_count),
        .ready_toggle (ready_toggle)
    );

    // CROSSING BACK
    code_capture capture (
        .clk          (ref_clk_gated),
        .reset_n      (ref_reset_n),
        .ready_toggle (ready_toggle),
        .hold_count   (hold_count),
        .code         (code),
        .done         (done)
    );

    // TRIM
    thermometer_decoder #(.BITS(3)) coarse_decoder (
        .value       (coarse),
        .thermometer (trim_coarse)
    );

    thermometer_decoder #(.BITS(4)) fine_decoder (
        .value       (fine),
        .thermometer (trim_fine)
    );

endmodule
