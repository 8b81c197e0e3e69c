// Ring oscillator frequency monitor logic with trim decoding.
module ring_monitor_logic (
    input  logic        ref_clk,
    input  logic        clk_div,
    input  logic        clk_div_b,
    input  logic        en,
    input  logic        ratio,         // static, changed only while en is low
    input  logic        win_long,
    input  logic [2:0]  coarse,
    input  logic [3:0]  fine,
    output logic [6:0]  trim_coarse,
    output logic [14:0] trim_fine,
    output logic [15:0] code,
    output logic        done,
    output logic        ring_en,
    output logic        ref_en,
    output logic        ref_off
);

    logic ref_clk_gated;
    logic window_clk;
    logic window_release_n;
    logic window_reset_n;
    (* bench_role = "reference_reset" *) logic ref_reset_n;
    logic ring_reset_n;
    logic long_select;
    (* bench_role = "window" *) logic window;
    logic [15:0] hold_count;
    logic ready_toggle;
    logic rings_on;
    logic precondition;
    logic [6:0]  coarse_lines;
    logic [14:0] fine_lines;

    // RING ENABLES
    // In ratio mode both rings start together one gated ref_clk cycle after
    // the trim code has replaced the precondition. Ring B is powered from en.
    always_ff @(posedge ref_clk_gated or negedge ref_reset_n) begin
        if (!ref_reset_n)
            rings_on <= 1'b0;
        else
            rings_on <= 1'b1;
    end

    assign ring_en = en & (~ratio | rings_on);
    assign ref_en  = en & ratio & rings_on;
    assign ref_off = ~(en & ratio);

    // CLOCK GATE
    // A plain AND stops the reference domain while en is low. The runt pulse
    // that can appear when en rises reaches only flops still held in reset.
    assign ref_clk_gated = ref_clk & en;

    // WINDOW CLOCK SELECT
    // ratio changes only while en is low, when the gated ref_clk is held low
    // and ring B is stopped with clk_div_b low, so a plain mux cannot glitch.
    assign window_clk = ratio ? clk_div_b : ref_clk_gated;

    // RESETS
    // In ratio mode the window domain leaves reset only after ring A's
    // counter has, so that a fast clk_div_b cannot open the first window
    // while the counter is still held. ratio is static, like the clock select.
    assign window_release_n = ratio ? ring_reset_n : en;

    reset_synchronizer window_reset_synchronizer (
        .clk           (window_clk),
        .async_reset_n (window_release_n),
        .reset_n       (window_reset_n)
    );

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

    // WINDOW DOMAIN
    // The win_long synchronizer and the generator share one clock and one
    // reset, so the sampled win_long is valid when the first window opens.
    bit_synchronizer long_synchronizer (
        .clk      (window_clk),
        .reset_n  (window_reset_n),
        .data_in  (win_long),
        .data_out (long_select)
    );

    window_generator generator (
        .clk         (window_clk),
        .reset_n     (window_reset_n),
        .long_select (long_select),
        .long_gap    (ratio),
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
        .thermometer (coarse_lines)
    );

    thermometer_decoder #(.BITS(4)) fine_decoder (
        .value       (fine),
        .thermometer (fine_lines)
    );

    // The bottom plates of units that are off float, and the two rings hold
    // different charge on them after different idle histories. In ratio mode
    // every unit is switched on until the reference reset releases, so that
    // every plate is grounded through its switch before the code is driven.
    assign precondition = en & ratio & ~ref_reset_n;
    assign trim_coarse  = precondition ? '1 : coarse_lines;
    assign trim_fine    = precondition ? '1 : fine_lines;

endmodule
