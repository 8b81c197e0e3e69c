// Self-checking testbench of the window counter logic, clocked by the ring model.
`timescale 1ns / 1fs

module logic_bench;

    localparam real REF_PERIOD_NS = 50.0;
    localparam int  SHORT_CYCLES  = 16;
    localparam int  LONG_CYCLES   = 8192;
    localparam int  GAP_CYCLES    = 8;
    localparam int  RATIO_GAP_CYCLES = 64;      // clk_div_b cycles
    localparam real SLOW_HZ       = 15.0e6;
    localparam real FAST_HZ       = 125.0e6;
    localparam int  QUIET_CYCLES  = 64;
    localparam int  BENCH_LIMIT   = 600000;     // reference cycles for the whole bench
    localparam int  SEED          = 20240611;
    localparam real SETTLE_NS     = 0.001;
    localparam real PRECONDITION_MIN_NS = 10.0;  // every line high in the transistor check

    // A random state must give right codes within one long window and two
    // short ones, each window with its gap.
    localparam int RANDOM_BOUND = LONG_CYCLES + GAP_CYCLES + 2 * (SHORT_CYCLES + GAP_CYCLES);

    logic        ref_clk = 1'b0;
    logic        en;                // unknown until the bench drives it low
    logic        win_long = 1'b0;
    logic        ratio = 1'b0;
    logic [2:0]  coarse = 3'd5;
    logic [3:0]  fine = 4'd9;
    real         frequency_hz = SLOW_HZ;
    real         frequency_b_hz = FAST_HZ;
    logic        clk_div;
    logic        clk_div_b;
    logic [6:0]  trim_coarse;
    logic [14:0] trim_fine;
    logic [15:0] code;
    logic        done;
    logic        ring_en;
    logic        ref_en;
    logic        ref_off;

    // Both rings run on the logic's own enables, as on the chip.
    ring_clock ring (
        .en           (ring_en),
        .frequency_hz (frequency_hz),
        .clk_div      (clk_div)
    );

    ring_clock ring_b (
        .en           (ref_en),
        .frequency_hz (frequency_b_hz),
        .clk_div      (clk_div_b)
    );

    ring_monitor_logic dut (.*);

    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    int bench_cycles = 0;

    always @(posedge ref_clk) begin
        bench_cycles++;
        if (bench_cycles > BENCH_LIMIT)
            $fatal(1, "logic bench stopped after %0d reference cycles", BENCH_LIMIT);
    end

    // SAMPLER
    // Every reference-domain net changes on a rising ref_clk, so a sample at
    // the falling edge sees each cycle settled. A change of code or done
    // between two samples happened on the rising edge between them.
    int          sample_cycle = 0;
    logic        window_before = 1'b0;
    logic [15:0] code_before = '0;
    logic        done_before = 1'b0;
    int          window_cycles = 0;
    int          gap_cycles = 0;
    realtime     window_open_ns = 0.0;

    bit          check_codes = 1'b0;
    bit          code_pending = 1'b0;
    real         pending_expected = 0.0;
    int          codes_checked = 0;
    int          code_misses = 0;
    string       codes_seen = "";

    bit          watch_changes = 1'b0;
    int          changes_in_gap = 0;
    int          changes_in_window = 0;
    int          latest_landing = 0;

    bit          record_windows = 1'b0;
    realtime     window_starts [$];
    int          window_lengths [$];
    int          gap_lengths [$];
    int          windows_closed = 0;
    int          long_windows_closed = 0;

    bit          track_right = 1'b0;
    real         right_expected = 0.0;
    int          last_wrong_cycle = 0;
    int          overlong_samples = 0;

    bit          alternate = 1'b0;
    real         alternate_hz [2];
    int          alternate_index = 0;

    function automatic bit within_one(input logic [15:0] value, input real expected);
        if ($isunknown(value))
            return 1'b0;
        return (value >= expected - 1.0) && (value <= expected + 1.0);
    endfunction

    // WINDOW EDGES
    // One sample of the window, for both samplers: a window that opens
    // settles the code of the window before it, a window counts its sampled
    // cycles, and one that closes sets the code that it should bring, the
    // ring's frequency times its length. cycle_s is the sampled clock's
    // period: a reference period in the monitor mode, a clk_div_b period in
    // the ratio mode.
    task automatic sample_window(input realtime open_ns, input real cycle_s);
        if (state_window() === 1'b1 && window_before !== 1'b1) begin
            if (record_windows && window_starts.size() > 0)
                gap_lengths.push_back(gap_cycles);
            window_open_ns = open_ns;
            window_cycles = 0;
            if (check_codes && code_pending) begin
                codes_checked++;
                codes_seen = {codes_seen, $sformatf(" %0d", code)};
                if (done !== 1'b1 || !within_one(code, pending_expected))
                    code_misses++;
            end
            code_pending = 1'b0;
            if (alternate) begin
                alternate_index = 1 - alternate_index;
                frequency_hz = alternate_hz[alternate_index];
            end
        end
        if (state_window() === 1'b1)
            window_cycles++;
        if (state_window() !== 1'b1 && window_before === 1'b1) begin
            pending_expected = frequency_hz * window_cycles * cycle_s;
            code_pending = 1'b1;
            gap_cycles = 0;
            windows_closed++;
            if (window_cycles >= LONG_CYCLES)
                long_windows_closed++;
            if (record_windows) begin
                window_starts.push_back(window_open_ns);
                window_lengths.push_back(window_cycles);
            end
        end
        if (state_window() !== 1'b1)
            gap_cycles++;
    endtask

    always @(negedge ref_clk) begin
        sample_cycle++;
        if (ratio !== 1'b1) begin
            // WINDOW EDGES
            sample_window($realtime - REF_PERIOD_NS / 2.0, REF_PERIOD_NS * 1.0e-9);

            // OUTPUT CHANGES
            if (watch_changes && (code !== code_before || done !== done_before)) begin
                if (state_window() === 1'b1 || window_before === 1'b1)
                    changes_in_window++;
                else
                    changes_in_gap++;
                if (state_window() !== 1'b1 && gap_cycles > latest_landing)
                    latest_landing = gap_cycles;
            end

            // From any state no window outlasts the length that it latched, and
            // no gap outlasts eight cycles, because every terminal count is a
            // lower bound.
            if (track_right) begin
                if (done !== 1'b1 || !within_one(code, right_expected))
                    last_wrong_cycle = sample_cycle;
                if (state_window() === 1'b1 && window_cycles > (state_long_window() ? LONG_CYCLES : SHORT_CYCLES))
                    overlong_samples++;
                if (state_window() !== 1'b1 && gap_cycles > GAP_CYCLES)
                    overlong_samples++;
            end

            window_before = state_window();
        end
        code_before = code;
        done_before = done;
    end

    // RATIO SAMPLER
    // In ratio mode the window changes on a rising clk_div_b, so the same
    // records are kept at its falling edge, in clk_div_b cycles. The two
    // clocks are unrelated, so a change of code or done is judged by the
    // window at the instant of the change.
    always @(negedge clk_div_b) begin
        if (ratio === 1'b1) begin
            sample_window($realtime, 1.0 / frequency_b_hz);
            window_before = state_window();
        end
    end

    always @(code or done) begin
        if (ratio === 1'b1 && watch_changes) begin
            if (state_window() === 1'b1) begin
                changes_in_window++;
            end else begin
                changes_in_gap++;
                if (gap_cycles > latest_landing)
                    latest_landing = gap_cycles;
            end
        end
    end

    // ENABLES AND TRIM LINES
    // Each time step with a change on these nets is judged once it has
    // settled. A period runs from one rise of en to the next and follows the
    // mode in which en rose. With en low ring_en is low and the lines carry
    // the code. In ratio mode the lines are all ones from en rising, then
    // the code, and ring_en and ref_en rise together at least one reference
    // period after the code.
    typedef enum {PRECONDITION, CODE_DRIVEN, RUNNING} start_phase_t;

    start_phase_t phase = RUNNING;
    logic         en_settled;
    bit           period_ratio = 1'b0;
    bit           follow_wrong = 1'b0;      // monitor mode
    bit           forced = 1'b0;
    bit           ones_wrong = 1'b0;        // ratio mode
    bit           lead_wrong = 1'b0;
    bit           enables_wrong = 1'b0;
    bit           idle_wrong = 1'b0;
    realtime      en_rise_ns = 0.0;
    realtime      code_ns = 0.0;
    int           monitor_periods = 0;
    int           ratio_periods = 0;
    int           enable_misses = 0;
    int           enable_checks = 0;
    int           ones_count = 0;
    real          ones_shortest_ns = 1.0e9;
    real          ones_longest_ns = 0.0;
    int           start_count = 0;
    real          lead_shortest_ns = 1.0e9;
    real          lead_longest_ns = 0.0;
    real          start_shortest_ns = 1.0e9;
    real          start_longest_ns = 0.0;

    function automatic bit lines_hold_code;
        return trim_coarse === 7'((1 << coarse) - 1) && trim_fine === 15'((1 << fine) - 1);
    endfunction

    function automatic bit lines_all_ones;
        return trim_coarse === '1 && trim_fine === '1;
    endfunction

    function automatic real shorter(input real first, input real second);
        return second < first ? second : first;
    endfunction

    function automatic real longer(input real first, input real second);
        return second > first ? second : first;
    endfunction

    task automatic close_period;
        if (period_ratio) begin
            ratio_periods++;
            enable_checks += 4;
            enable_misses += ones_wrong + lead_wrong + enables_wrong + idle_wrong;
        end else begin
            monitor_periods++;
            enable_checks += 2;
            enable_misses += follow_wrong + forced;
        end
        {follow_wrong, forced, ones_wrong, lead_wrong, enables_wrong, idle_wrong} = '0;
    endtask

    task automatic judge_step;
        realtime now_ns;
        now_ns = $realtime - SETTLE_NS;

        // PERIOD
        if (en === 1'b1 && en_settled !== 1'b1) begin
            close_period();
            period_ratio = (ratio === 1'b1);
            en_rise_ns = now_ns;
            phase = period_ratio ? PRECONDITION : RUNNING;
        end
        if (en !== 1'b1 && en_settled === 1'b1 && phase != RUNNING)
            enables_wrong = 1'b1;
        en_settled = en;

        // EN LOW OR MONITOR MODE
        if (en !== 1'b1 || !period_ratio) begin
            if (period_ratio) begin
                if (ring_en !== en || ref_en === 1'b1 || !lines_hold_code())
                    idle_wrong = 1'b1;
            end else begin
                if (ring_en !== en)
                    follow_wrong = 1'b1;
                if (!lines_hold_code())
                    forced = 1'b1;
            end
            return;
        end

        // RATIO START
        case (phase)
            PRECONDITION: begin
                if (ring_en !== 1'b0 || ref_en !== 1'b0) begin
                    lead_wrong = 1'b1;
                    if (ring_en !== ref_en)
                        enables_wrong = 1'b1;
                    phase = RUNNING;
                end else if (lines_hold_code()) begin
                    ones_count++;
                    ones_shortest_ns = shorter(ones_shortest_ns, now_ns - en_rise_ns);
                    ones_longest_ns = longer(ones_longest_ns, now_ns - en_rise_ns);
                    if (now_ns - en_rise_ns < PRECONDITION_MIN_NS)
                        ones_wrong = 1'b1;
                    code_ns = now_ns;
                    phase = CODE_DRIVEN;
                end else if (!lines_all_ones()) begin
                    ones_wrong = 1'b1;
                end
            end
            CODE_DRIVEN: begin
                if (!lines_hold_code())
                    lead_wrong = 1'b1;
                if (ring_en !== ref_en)
                    enables_wrong = 1'b1;
                if (ring_en === 1'b1 || ref_en === 1'b1) begin
                    start_count++;
                    lead_shortest_ns = shorter(lead_shortest_ns, now_ns - code_ns);
                    lead_longest_ns = longer(lead_longest_ns, now_ns - code_ns);
                    start_shortest_ns = shorter(start_shortest_ns, now_ns - en_rise_ns);
                    start_longest_ns = longer(start_longest_ns, now_ns - en_rise_ns);
                    if (now_ns - code_ns < REF_PERIOD_NS - SETTLE_NS)
                        lead_wrong = 1'b1;
                    phase = RUNNING;
                end
            end
            RUNNING: begin
                if (!lines_hold_code())
                    lead_wrong = 1'b1;
                if (ring_en !== 1'b1 || ref_en !== 1'b1)
                    enables_wrong = 1'b1;
            end
        endcase
    endtask

    always @(en or ratio or coarse or fine or trim_coarse or trim_fine or ring_en or ref_en) begin
        #(SETTLE_NS);
        judge_step();
    end

    // Shortest and longest of each time, in ns.
    function automatic string span(input real shortest, input real longest, input int count);
        if (count == 0)
            return "none";
        return $sformatf("%.1f to %.1f ns", shortest, longest);
    endfunction

    task automatic report_precondition;
        close_period();
        report("precondition", enable_misses, enable_checks,
               $sformatf(" %0d ratio starts with the lines all ones for %s, the code %s before ring_en and ref_en, the rings started %s after en, %0d monitor periods",
                         ratio_periods, span(ones_shortest_ns, ones_longest_ns, ones_count),
                         span(lead_shortest_ns, lead_longest_ns, start_count),
                         span(start_shortest_ns, start_longest_ns, start_count), monitor_periods));
    endtask

    // clk_div_b stops while en is low, so the ratio sampler's last record
    // of the window is refreshed here.
    task automatic clear_records;
        window_before = state_window();
        check_codes = 1'b0;
        code_pending = 1'b0;
        codes_checked = 0;
        code_misses = 0;
        codes_seen = "";
        watch_changes = 1'b0;
        changes_in_gap = 0;
        changes_in_window = 0;
        latest_landing = 0;
        record_windows = 1'b0;
        window_starts.delete();
        window_lengths.delete();
        gap_lengths.delete();
        windows_closed = 0;
        long_windows_closed = 0;
        track_right = 1'b0;
        overlong_samples = 0;
        alternate = 1'b0;
    endtask

    task automatic report(input string name, input int misses, input int checks, input string detail);
        $display("case %s: %0d misses of %0d checks,%s", name, misses, checks, detail);
    endtask

    // STIMULUS HELPERS
    task automatic disable_logic;
        en = 1'b0;
        repeat (4) @(posedge ref_clk);
    endtask

    // en rises 18.5 ns after a reference edge, so that no clk_div edge of
    // the bench frequencies ever lands exactly on a reference edge.
    task automatic enable_logic(input real hz, input logic long_window);
        frequency_hz = hz;
        win_long = long_window;
        @(posedge ref_clk);
        #18.5;
        en = 1'b1;
    endtask

    // Records are cleared once en is low, because the reset closes any open
    // window early.
    task automatic restart(input real hz, input logic long_window);
        disable_logic();
        clear_records();
        ratio = 1'b0;
        enable_logic(hz, long_window);
    endtask

    // ratio changes only while en is low, as the pin must.
    task automatic restart_ratio(input real hz, input real hz_b, input logic long_window);
        disable_logic();
        clear_records();
        ratio = 1'b1;
        frequency_b_hz = hz_b;
        enable_logic(hz, long_window);
    endtask

    // Reference cycles for a number of ratio windows with their gaps, the
    // first gap and a margin.
    function automatic int ratio_limit(input real hz_b, input int windows, input int cycles_each);
        return int'((windows * cycles_each + RATIO_GAP_CYCLES) / hz_b / (REF_PERIOD_NS * 1.0e-9)) + 16;
    endfunction

    task automatic wait_codes(input int wanted, input int limit);
        int cycles;
        cycles = 0;
        while (codes_checked < wanted && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    task automatic wait_windows(input int wanted, input int limit);
        int cycles;
        cycles = 0;
        while (windows_closed < wanted && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    // Returns just after the sample that saw the window fall, so the next
    // rising ref_clk is the first edge of the gap.
    task automatic wait_window_fall(input int limit, output bit seen);
        int closed;
        int cycles;
        closed = windows_closed;
        cycles = 0;
        while (windows_closed == closed && cycles < limit) begin
            @(negedge ref_clk);
            #1;
            cycles++;
        end
        seen = (windows_closed != closed);
    endtask

    // CASE TRIM DECODE
    task automatic case_trim_decode;
        int misses;
        misses = 0;
        for (int value = 0; value < 8; value++) begin
            coarse = value;
            #1;
            if (trim_coarse !== 7'((1 << value) - 1))
                misses++;
        end
        for (int value = 0; value < 16; value++) begin
            fine = value;
            #1;
            if (trim_fine !== 15'((1 << value) - 1))
                misses++;
        end
        coarse = 3'd5;
        fine = 4'd9;
        report("trim_decode", misses, 24, " thermometer lines for every coarse and fine value");
    endtask

    // CASE CODES
    // Every code lands in the gap after its window and is read when the next
    // window opens, against f_div times the window length.
    task automatic case_codes(input string name, input real hz, input logic long_window, input int wanted);
        int cycles_each;
        restart(hz, long_window);
        check_codes = 1'b1;
        cycles_each = (long_window ? LONG_CYCLES : SHORT_CYCLES) + GAP_CYCLES;
        wait_codes(wanted, (wanted + 2) * cycles_each + 16);
        report(name, code_misses + (wanted - codes_checked), wanted,
               $sformatf(" codes%s, expected %.1f", codes_seen,
                         hz * (cycles_each - GAP_CYCLES) * REF_PERIOD_NS * 1.0e-9));
    endtask

    // CASE CODE IN GAP
    // The frequency alternates at every window opening, so each code differs
    // from the one before and every landing is seen.
    task automatic case_code_in_gap(input string name, input real hz, input real other_hz, input int wanted);
        restart(hz, 1'b0);
        alternate_hz[0] = hz;
        alternate_hz[1] = other_hz;
        alternate_index = 0;
        alternate = 1'b1;
        watch_changes = 1'b1;
        wait_windows(wanted + 1, (wanted + 3) * (SHORT_CYCLES + GAP_CYCLES));
        @(posedge ref_clk);
        alternate = 1'b0;
        watch_changes = 1'b0;
        report(name, changes_in_window
                     + (changes_in_gap + changes_in_window < wanted ? wanted - changes_in_gap - changes_in_window : 0),
               wanted,
               $sformatf(" %0d changes in the gap and %0d in a window, latest landing %0d of %0d gap cycles",
                         changes_in_gap, changes_in_window, latest_landing, GAP_CYCLES));
    endtask

    // CASE FIRST LONG WINDOW
    task automatic case_first_long_window;
        int misses;
        int first_length;
        restart(FAST_HZ, 1'b1);
        record_windows = 1'b1;
        check_codes = 1'b1;
        watch_changes = 1'b1;
        wait_codes(1, LONG_CYCLES + 2 * (SHORT_CYCLES + GAP_CYCLES));
        misses = 0;
        first_length = window_lengths.size() > 0 ? window_lengths[0] : 0;
        if (first_length != LONG_CYCLES)
            misses++;
        if (codes_checked != 1 || code_misses != 0)
            misses++;
        if (changes_in_gap != 1 || changes_in_window != 0)
            misses++;
        report("win_long_first_window", misses, 3,
               $sformatf(" first window %0d cycles, first code%s, expected %.1f, %0d output changes in the gap and %0d in a window",
                         first_length, codes_seen, FAST_HZ * LONG_CYCLES * REF_PERIOD_NS * 1.0e-9,
                         changes_in_gap, changes_in_window));
    endtask

    // CASE WIN_LONG SWITCH
    // Every window must last 16 or 8192 cycles. Through the two-flop
    // synchroniser, a window that opens at least three reference periods
    // after a switch takes the new length, and one that opens at most one
    // period after it keeps the old length. Switches fall in mid-cycle, and
    // two fall exactly on a reference edge.
    realtime switch_times [$];
    logic    switch_values [$];

    task automatic switch_win_long(input int edges, input real offset_ns);
        repeat (edges) @(posedge ref_clk);
        if (offset_ns > 0.0)
            #(offset_ns);
        win_long = ~win_long;
        switch_times.push_back($realtime);
        switch_values.push_back(win_long);
    endtask

    // Waits for a closed window of the length that win_long now selects.
    task automatic wait_selected_window(inout int misses);
        bit seen;
        int target;
        target = win_long ? LONG_CYCLES : SHORT_CYCLES;
        for (int attempt = 0; attempt < 3; attempt++) begin
            wait_window_fall(LONG_CYCLES + 2 * GAP_CYCLES, seen);
            if (!seen)
                break;
            if (window_lengths.size() > 0 && window_lengths[window_lengths.size() - 1] == target)
                return;
        end
        misses++;
    endtask

    task automatic case_win_long_switch;
        bit          seen;
        int          misses;
        int          checks;
        int          wrong_length;
        int          wrong_gap;
        int          wrong_choice;
        int          gap_edges [6];
        real         gap_offsets [6];
        int          latest;
        logic        expected;
        bit          known;
        realtime     since;

        gap_edges   = '{7, 6, 5, 4, 7, 5};           // 1 to 4 edges before the window opens
        gap_offsets = '{20.0, 20.0, 20.0, 20.0, 0.0, 0.0};

        restart(SLOW_HZ, 1'b0);
        switch_times.delete();
        switch_values.delete();
        record_windows = 1'b1;
        misses = 0;

        // MID-WINDOW SWITCHES
        wait_window_fall(3 * (SHORT_CYCLES + GAP_CYCLES), seen);
        wait_window_fall(SHORT_CYCLES + 2 * GAP_CYCLES, seen);
        switch_win_long(GAP_CYCLES + 6, 20.0);
        wait_selected_window(misses);
        switch_win_long(GAP_CYCLES + 4000, 20.0);
        wait_selected_window(misses);

        // SWITCHES IN THE GAP
        // After each wait the bench stands on the edge where a window fell.
        for (int index = 0; index < 6; index++) begin
            switch_win_long(gap_edges[index], gap_offsets[index]);
            wait_selected_window(misses);
            switch_win_long(gap_edges[index], gap_offsets[index]);
            wait_selected_window(misses);
        end
        record_windows = 1'b0;

        // JUDGEMENT
        checks = 14;
        wrong_length = 0;
        wrong_gap = 0;
        wrong_choice = 0;
        for (int index = 0; index < window_lengths.size(); index++) begin
            checks++;
            if (window_lengths[index] != SHORT_CYCLES && window_lengths[index] != LONG_CYCLES)
                wrong_length++;

            latest = -1;
            foreach (switch_times[switch_index])
                if (switch_times[switch_index] <= window_starts[index])
                    latest = switch_index;
            known = 1'b1;
            expected = 1'b0;
            if (latest >= 0) begin
                since = window_starts[index] - switch_times[latest];
                if (since >= 3.0 * REF_PERIOD_NS - 0.001)
                    expected = switch_values[latest];
                else if (since <= REF_PERIOD_NS + 0.001)
                    expected = latest > 0 ? switch_values[latest - 1] : 1'b0;
                else
                    known = 1'b0;
            end
            if (known) begin
                checks++;
                if (window_lengths[index] != (expected ? LONG_CYCLES : SHORT_CYCLES))
                    wrong_choice++;
            end
        end
        foreach (gap_lengths[index]) begin
            checks++;
            if (gap_lengths[index] != GAP_CYCLES)
                wrong_gap++;
        end
        report("win_long_switch", misses + wrong_length + wrong_choice + wrong_gap, checks,
               $sformatf(" %0d windows, %0d long, %0d of another length, %0d with the wrong length for win_long, %0d gaps not %0d cycles, %0d switches not followed",
                         window_lengths.size(), long_windows_closed, wrong_length, wrong_choice,
                         wrong_gap, GAP_CYCLES, misses));
    endtask

    // CASE RANDOM START
    // en is high with every flop of the design at a random value, as after
    // a power-up with en tied high.
    int random_seed = SEED;

    // The low bits of $random repeat in short cycles, so each field takes
    // its bits from the top half.
    function automatic logic [15:0] random_bits;
        return 16'($random(random_seed) >>> 16);
    endfunction

    // randomize_flops sets every register of the design, and the state_
    // functions read the registers behind the nets that carry a bench_role
    // attribute. logic.py writes both from the elaborated RTL at every run.
    `include "random_start_flops.svh"

    task automatic case_random_start(input int trials);
        int  misses;
        int  latest_right;
        int  long_first;
        int  overlong_trials;
        int  starts [4];               // in reset, in a gap, in a short window, in a long window
        int  start_cycle;
        real hz;

        misses = 0;
        latest_right = 0;
        long_first = 0;
        overlong_trials = 0;
        starts = '{0, 0, 0, 0};
        for (int trial = 0; trial < trials; trial++) begin
            hz = (trial % 2 == 0) ? SLOW_HZ : FAST_HZ;
            disable_logic();
            clear_records();
            record_windows = 1'b1;
            frequency_hz = hz;
            win_long = 1'b0;
            @(posedge ref_clk);
            #18.5;
            en = 1'b1;
            randomize_flops();
            if (state_reference_reset() !== 1'b1)
                starts[0]++;
            else if (state_window() !== 1'b1)
                starts[1]++;
            else
                starts[state_long_window() ? 3 : 2]++;
            start_cycle = sample_cycle;
            gap_cycles = 0;
            window_cycles = 0;
            right_expected = hz * SHORT_CYCLES * REF_PERIOD_NS * 1.0e-9;
            last_wrong_cycle = sample_cycle;
            track_right = 1'b1;
            repeat (RANDOM_BOUND + 2 * (SHORT_CYCLES + GAP_CYCLES)) @(posedge ref_clk);
            @(negedge ref_clk);
            #1;
            track_right = 1'b0;
            if (last_wrong_cycle - start_cycle >= RANDOM_BOUND)
                misses++;
            if (last_wrong_cycle - start_cycle > latest_right)
                latest_right = last_wrong_cycle - start_cycle;
            if (window_lengths.size() > 0 && window_lengths[0] > SHORT_CYCLES)
                long_first++;
            if (overlong_samples > 0)
                overlong_trials++;
        end
        report("random_start", misses + overlong_trials, 2 * trials,
               $sformatf(" %0d flop bits in %0d registers set at random, right codes from cycle %0d at the latest against a bound of %0d, starts in reset %0d, in a gap %0d, in a short window %0d, in a long window %0d, %0d trials with a long first window, %0d with a window or gap over its length",
                         RANDOM_FLOP_BITS, RANDOM_REGISTERS, latest_right + 1, RANDOM_BOUND, starts[0], starts[1], starts[2], starts[3],
                         long_first, overlong_trials));
    endtask

    // CASE RATIO CODES
    // Every code is read when the next window opens, against clk_div edges
    // in 16 or 8192 clk_div_b cycles. win_long is set before en rises, so
    // every window must have the selected length from the first one on.
    task automatic case_ratio_codes(input string name, input real hz, input real hz_b,
                                    input logic long_window, input int wanted);
        int cycles;
        int wrong_length;
        int wrong_gap;
        cycles = long_window ? LONG_CYCLES : SHORT_CYCLES;
        restart_ratio(hz, hz_b, long_window);
        check_codes = 1'b1;
        record_windows = 1'b1;
        watch_changes = 1'b1;
        wait_codes(wanted, ratio_limit(hz_b, wanted + 2, cycles + RATIO_GAP_CYCLES));
        wrong_length = 0;
        foreach (window_lengths[index])
            if (window_lengths[index] != cycles)
                wrong_length++;
        wrong_gap = 0;
        foreach (gap_lengths[index])
            if (gap_lengths[index] != RATIO_GAP_CYCLES)
                wrong_gap++;
        report(name, code_misses + (wanted - codes_checked) + wrong_length + wrong_gap + changes_in_window,
               wanted + window_lengths.size() + gap_lengths.size() + 1,
               $sformatf(" codes%s, expected %.2f, %0d windows with %0d not %0d cycles, %0d gaps not %0d, %0d output changes in a window",
                         codes_seen, hz * cycles / hz_b, window_lengths.size(), wrong_length, cycles,
                         wrong_gap, RATIO_GAP_CYCLES, changes_in_window));
    endtask

    // CASE RATIO CODE IN GAP
    // As in the monitor mode, clk_div alternates at every window opening so
    // that each code differs from the one before.
    task automatic case_ratio_code_in_gap(input string name, input real hz, input real other_hz,
                                          input real hz_b, input int wanted);
        restart_ratio(hz, hz_b, 1'b0);
        alternate_hz[0] = hz;
        alternate_hz[1] = other_hz;
        alternate_index = 0;
        alternate = 1'b1;
        watch_changes = 1'b1;
        wait_windows(wanted + 1, ratio_limit(hz_b, wanted + 3, SHORT_CYCLES + RATIO_GAP_CYCLES));
        @(posedge ref_clk);
        alternate = 1'b0;
        watch_changes = 1'b0;
        report(name, changes_in_window
                     + (changes_in_gap + changes_in_window < wanted ? wanted - changes_in_gap - changes_in_window : 0),
               wanted,
               $sformatf(" %0d changes in the gap and %0d in a window, latest landing %0d of %0d gap cycles",
                         changes_in_gap, changes_in_window, latest_landing, RATIO_GAP_CYCLES));
    endtask

    // CASE RATIO ROUND TRIP
    // Monitor mode, ratio mode and monitor mode again, with ratio changed
    // while en is low, and ref_en and ref_off checked in all four states of
    // en and ratio. Ring B is powered as en rises and enabled once the rings
    // have started.
    task automatic check_reference_pins(inout int misses, inout int checks, input bit started);
        logic powered;
        powered = (en === 1'b1 && ratio === 1'b1);
        checks += 2;
        if (ref_en !== (powered && started))
            misses++;
        if (ref_off !== !powered)
            misses++;
    endtask

    task automatic case_ratio_round_trip;
        int    misses;
        int    checks;
        string seen;
        misses = 0;
        checks = 0;
        seen = "";

        // MONITOR
        restart(SLOW_HZ, 1'b0);
        #1 check_reference_pins(misses, checks, 1'b1);
        check_codes = 1'b1;
        wait_codes(2, 4 * (SHORT_CYCLES + GAP_CYCLES) + 16);
        misses += code_misses + (2 - codes_checked);
        checks += 2;
        seen = {seen, " monitor", codes_seen};

        // RATIO
        disable_logic();
        check_reference_pins(misses, checks, 1'b1);
        clear_records();
        ratio = 1'b1;
        frequency_b_hz = SLOW_HZ;
        #1 check_reference_pins(misses, checks, 1'b1);
        enable_logic(FAST_HZ, 1'b0);
        #1 check_reference_pins(misses, checks, 1'b0);
        check_codes = 1'b1;
        wait_codes(2, ratio_limit(SLOW_HZ, 4, SHORT_CYCLES + RATIO_GAP_CYCLES));
        check_reference_pins(misses, checks, 1'b1);
        misses += code_misses + (2 - codes_checked);
        checks += 2;
        seen = {seen, ", ratio", codes_seen};

        // MONITOR AGAIN
        restart(FAST_HZ, 1'b0);
        check_codes = 1'b1;
        wait_codes(2, 4 * (SHORT_CYCLES + GAP_CYCLES) + 16);
        misses += code_misses + (2 - codes_checked);
        checks += 2;
        seen = {seen, ", monitor", codes_seen};

        report("ratio_round_trip", misses, checks,
               $sformatf(" codes%s, expected %.1f, %.1f and %.1f", seen,
                         SLOW_HZ * SHORT_CYCLES * REF_PERIOD_NS * 1.0e-9, FAST_HZ * SHORT_CYCLES / SLOW_HZ,
                         FAST_HZ * SHORT_CYCLES * REF_PERIOD_NS * 1.0e-9));
    endtask

    // CASE QUIET WHEN DISABLED
    // en falls while a long window counts at the fastest clk_div. The dump
    // of every net in the design starts two reference cycles later, and the
    // bench script counts the changes in it.
    string dump_path;

    task automatic case_quiet_disabled;
        restart(FAST_HZ, 1'b1);
        repeat (300) @(posedge ref_clk);
        #18.5;
        en = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1;
        $dumpfile(dump_path);
        $dumpvars(0, dut);
        repeat (QUIET_CYCLES) @(posedge ref_clk);
        #1;
        $display("quiet dump of %0d reference cycles with en low", QUIET_CYCLES);
    endtask

    // The flops reset on a falling en, so en starts unknown and falls once
    // every process is waiting, as a supply ramp with en low would leave it.
    initial begin
        if (!$value$plusargs("dump=%s", dump_path))
            $fatal(1, "logic bench needs +dump=PATH");
        #1 en = 1'b0;

        case_trim_decode();
        case_codes("short_codes_15mhz", SLOW_HZ, 1'b0, 6);
        case_codes("long_codes_15mhz", SLOW_HZ, 1'b1, 2);
        case_codes("short_codes_125mhz", FAST_HZ, 1'b0, 6);
        case_codes("long_codes_125mhz", FAST_HZ, 1'b1, 2);
        case_code_in_gap("code_in_gap_15mhz", SLOW_HZ, 17.0e6, 12);
        case_code_in_gap("code_in_gap_125mhz", FAST_HZ, 110.0e6, 12);
        case_first_long_window();
        case_win_long_switch();
        case_random_start(24);
        case_ratio_codes("ratio_short_15_125mhz", SLOW_HZ, FAST_HZ, 1'b0, 6);
        case_ratio_codes("ratio_short_125_15mhz", FAST_HZ, SLOW_HZ, 1'b0, 6);
        case_ratio_codes("ratio_long_15_125mhz", SLOW_HZ, FAST_HZ, 1'b1, 2);
        case_ratio_codes("ratio_long_124_125mhz", 0.99 * FAST_HZ, FAST_HZ, 1'b1, 2);
        case_ratio_codes("ratio_long_15_15mhz", 0.99 * SLOW_HZ, SLOW_HZ, 1'b1, 2);
        case_ratio_code_in_gap("ratio_code_in_gap_125mhz", SLOW_HZ, 60.0e6, FAST_HZ, 12);
        case_ratio_code_in_gap("ratio_code_in_gap_15mhz", SLOW_HZ, 20.0e6, SLOW_HZ, 12);
        case_ratio_round_trip();
        case_quiet_disabled();
        report_precondition();

        $display("logic bench finished after %0d reference cycles", bench_cycles);
        $finish;
    end

endmodule
