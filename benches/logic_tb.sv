// Band search testbench: reset, self-check against the tuning table, error cases
`timescale 1fs / 1fs

module logic_tb;

    // times in fs, ref at 50 MHz
    localparam longint REF_HALF = 64'd10_000_000;
    localparam longint REF_PERIOD = 2 * REF_HALF;
    localparam longint WINDOW = 8 * REF_PERIOD;
    localparam longint SAMPLE_DELAY = 64'd1_000;

    localparam int CYCLE_LIMIT = 100;
    localparam int CYCLE_BOUND = 60;
    localparam int TARGET_FIRST = 164;
    localparam int TARGET_LAST = 220;
    localparam int TARGET_MIN = 176;
    localparam int TARGET_MAX = 208;
    localparam int NEAR_COUNTS = 8;
    localparam int FOUR_COUNT_TARGET = 208;
    localparam int FOUR_COUNT_CYCLES = 55;
    localparam int CORNERS = 3;
    localparam int PHASES = 3;
    localparam int SKEWS = 3;

    logic       en = 1'b1;
    logic       auto = 1'b0;
    logic       ref_clk = 1'b0;
    logic [2:0] band = 3'd3;
    logic [7:0] target = 8'd192;
    logic       div4p = 1'b0;
    logic       div4n = 1'b0;
    wire  [2:0] code;
    wire        done;
    wire        miss;

    oravo_search dut (
        .en(en),
        .auto(auto),
        .ref_clk(ref_clk),
        .band(band),
        .target(target),
        .div4p(div4p),
        .div4n(div4n),
        .code(code),
        .done(done),
        .miss(miss)
    );

    // Band ranges in MHz at vtune 0.2 and 1.0 V, typed in from the datasheet, section
    // "Tuning" (tune bench, CI run of commit dfa6224), index corner * 8 + band with
    // corners tt, slow and fast_50c. The search holds vtune at 0.6 V, and the middle of
    // each band's range stands in for the band's frequency there.
    int low_mhz [0:23] = '{
        2524, 2449, 2377, 2315, 2254, 2200, 2148, 2101,
        2498, 2417, 2340, 2274, 2210, 2153, 2098, 2050,
        2545, 2477, 2410, 2353, 2295, 2245, 2196, 2152};
    int high_mhz [0:23] = '{
        2688, 2599, 2514, 2442, 2370, 2308, 2249, 2196,
        2651, 2556, 2467, 2390, 2316, 2251, 2189, 2135,
        2725, 2643, 2563, 2495, 2427, 2367, 2310, 2260};
    string corner_names [0:2] = '{"tt", "slow", "fast_50c"};

    // div4 start after en, and div4n's rise as a share of the div4 period
    longint phase_offsets [0:2] = '{64'd1_234_567, 64'd7_654_321, 64'd13_579_135};
    int skew_percents [0:2] = '{45, 50, 55};

    // oscillator state
    int     corner_index = 0;
    int     skew_percent = 50;
    longint osc_phase = 64'd1_234_567;
    bit     osc_on = 1'b0;
    bit     ref_on = 1'b0;

    int reset_unknown = 0;
    int logic_failures = 0;
    int case_failures = 0;
    int cycles_max = 0;
    int four_count_cycles = 0;

    // ref
    initial forever begin
        #(REF_HALF);
        ref_clk = ref_on ? !ref_clk : 1'b0;
    end

    // Every div4 period is a multiple of 4 fs and the div4 phases are odd, while every
    // other delay here is even. No div4 edge then meets a ref edge in the same time
    // step, so no count depends on the simulator's event order. The expected counts
    // come from these rounded periods, which differ from the table by under 1 ppm.
    function automatic longint div4_period(int corner, logic [2:0] band_code);
        longint sum_mhz;
        if ($isunknown(band_code))
            band_code = 3'd4;
        sum_mhz = low_mhz[corner * 8 + band_code] + high_mhz[corner * 8 + band_code];
        return 4 * ((64'd2_000_000_000 + sum_mhz / 2) / sum_mhz);
    endfunction

    function automatic longint div4n_offset(longint period, int percent);
        return 2 * ((period * percent + 100) / 200);
    endfunction

    // div4 from the band the DUT drives, the new period from the next div4p rise
    int band_half = 800_000;
    int band_rise = 800_000;

    always @(code, corner_index, skew_percent) begin
        longint period;
        period = div4_period(corner_index, code);
        band_half = period / 2;
        band_rise = div4n_offset(period, skew_percent);
    end

    always begin : oscillator
        int half;
        int rise;
        wait (osc_on);
        #(osc_phase);
        while (osc_on) begin
            half = band_half;
            rise = band_rise;
            div4p = 1'b1;
            if (rise < half) begin
                #(rise) div4n = 1'b1;
                #(half - rise) div4p = 1'b0;
                #(rise) div4n = 1'b0;
                #(half - rise);
            end else begin
                #(rise - half) div4n = 1'b0;
                #(2 * half - rise) div4p = 1'b0;
                #(rise - half) div4n = 1'b1;
                #(2 * half - rise);
            end
        end
    end

    // Counts a code can give. Each counter sees floor or ceil of f x 40 ns edges. With
    // div4n the exact complement their sum is floor or ceil of f x 80 ns, but with
    // div4n skewed both can round the same way, so we allow every sum of the two.
    int count_options [0:143];

    function automatic int option_index(int corner, int band_code, bit skewed, int choice);
        return ((corner * 8 + band_code) * 2 + skewed) * 3 + choice;
    endfunction

    task automatic fill_count_options();
        for (int corner = 0; corner < CORNERS; corner++)
            for (int band_code = 0; band_code < 8; band_code++) begin
                longint period;
                int floor_full;
                int ceil_full;
                int floor_half;
                int ceil_half;
                period = div4_period(corner, band_code[2:0]);
                floor_full = 2 * WINDOW / period;
                ceil_full = floor_full + ((2 * WINDOW) % period != 0);
                floor_half = WINDOW / period;
                ceil_half = floor_half + (WINDOW % period != 0);
                count_options[option_index(corner, band_code, 1'b0, 0)] = floor_full;
                count_options[option_index(corner, band_code, 1'b0, 1)] = ceil_full;
                count_options[option_index(corner, band_code, 1'b0, 2)] = ceil_full;
                count_options[option_index(corner, band_code, 1'b1, 0)] = 2 * floor_half;
                count_options[option_index(corner, band_code, 1'b1, 1)] = floor_half + ceil_half;
                count_options[option_index(corner, band_code, 1'b1, 2)] = 2 * ceil_half;
            end
    endtask

    function automatic int distance(int count, int goal);
        return count >= goal ? count - goal : goal - count;
    endfunction

    // Outcomes (code, miss) of the search over every choice of count, as a mask with
    // bit 2 * code + miss. A search counts at most four codes, none twice.
    function automatic logic [15:0] expected_outcomes(int corner, int goal, bit skewed);
        logic [15:0] outcomes;
        outcomes = '0;
        for (int choices = 0; choices < 81; choices++) begin
            int counts [0:7];
            bit counted [0:7];
            int pick;
            int kept;
            int final_code;
            bit miss_expected;
            pick = choices;
            kept = 0;
            for (int k = 0; k < 8; k++) begin
                counts[k] = 0;
                counted[k] = 1'b0;
            end

            // binary search, bits 2 to 0
            for (int bit_index = 2; bit_index >= 0; bit_index--) begin
                int trial;
                trial = kept | (1 << bit_index);
                counts[trial] = count_options[option_index(corner, trial, skewed, pick % 3)];
                counted[trial] = 1'b1;
                pick = pick / 3;
                if (counts[trial] >= goal)
                    kept = trial;
            end

            // the other side, code 0 when nothing reached the target
            if (!counted[kept]) begin
                counts[kept] = count_options[option_index(corner, kept, skewed, pick % 3)];
                counted[kept] = 1'b1;
            end

            // nearer of kept and kept + 1, a tie keeps the lower code
            final_code = kept;
            if (kept < 7 && distance(counts[kept + 1], goal) < distance(counts[kept], goal))
                final_code = kept + 1;
            miss_expected = goal < TARGET_MIN || goal > TARGET_MAX
                            || distance(counts[final_code], goal) > NEAR_COUNTS;
            outcomes[2 * final_code + miss_expected] = 1'b1;
        end
        return outcomes;
    endfunction

    function automatic string outcome_list(logic [15:0] outcomes);
        string text;
        text = "";
        for (int k = 0; k < 16; k++)
            if (outcomes[k])
                text = {text, text == "" ? "" : " ", $sformatf("%0d/%0d", k / 2, k % 2)};
        return {"{", text, "}"};
    endfunction

    function automatic bit in_outcomes(logic [15:0] outcomes, logic [2:0] got_code, logic got_miss);
        if ($isunknown({got_code, got_miss}))
            return 1'b0;
        return outcomes[2 * got_code + got_miss];
    endfunction

    // Unknown or floating output bits
    function automatic int unknown_bits();
        int bits;
        bits = 0;
        for (int k = 0; k < 3; k++)
            bits += (code[k] !== 1'b0 && code[k] !== 1'b1);
        bits += (done !== 1'b0 && done !== 1'b1);
        bits += (miss !== 1'b0 && miss !== 1'b1);
        return bits;
    endfunction

    // en low with the oscillator stopped, then en high in the middle of a ref cycle
    task automatic start_search(input bit oscillator);
        en = 1'b0;
        osc_on = 1'b0;
        repeat (3) @(posedge ref_clk);
        #(REF_HALF / 2);
        en = 1'b1;
        osc_on = oscillator;
    endtask

    // ref edges until done, counted from the edge after the start
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge ref_clk);
            cycles++;
            #(SAMPLE_DELAY);
        end
    endtask

    task automatic search(input int goal, input bit oscillator, output int cycles);
        target = goal[7:0];
        auto = 1'b1;
        start_search(oscillator);
        wait_done(cycles);
    endtask

    // Reset with every input known. The DUT starts with en high, so a clean fall of en
    // asserts the reset.
    task automatic reset_test();
        int cycles;
        ref_on = 1'b0;
        #(REF_PERIOD);
        en = 1'b0;
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();

        auto = 1'b1;
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();

        ref_on = 1'b1;
        repeat (4) @(posedge ref_clk);
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();

        // en high with auto low
        auto = 1'b0;
        #(REF_HALF / 2);
        en = 1'b1;
        osc_on = 1'b1;
        repeat (6) @(posedge ref_clk);
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();

        // then auto high, during the search and once it is done
        auto = 1'b1;
        repeat (20) @(posedge ref_clk);
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();
        repeat (50) @(posedge ref_clk);
        #(SAMPLE_DELAY);
        reset_unknown += unknown_bits();

        // and en high with auto high from the start
        search(192, 1'b1, cycles);
        reset_unknown += unknown_bits();
        $display("reset_unknown = %0d", reset_unknown);
    endtask

    // Every target at every corner, div4 phase and div4n skew
    task automatic self_check();
        logic [15:0] outcome_table [0:1][0:CORNERS - 1][TARGET_FIRST:TARGET_LAST];
        for (int skewed = 0; skewed < 2; skewed++)
            for (int corner = 0; corner < CORNERS; corner++)
                for (int goal = TARGET_FIRST; goal <= TARGET_LAST; goal++)
                    outcome_table[skewed][corner][goal] = expected_outcomes(corner, goal, skewed);

        for (int corner = 0; corner < CORNERS; corner++)
            for (int phase = 0; phase < PHASES; phase++)
                for (int skew = 0; skew < SKEWS; skew++)
                    for (int goal = TARGET_FIRST; goal <= TARGET_LAST; goal++) begin
                        logic [15:0] outcomes;
                        int cycles;
                        corner_index = corner;
                        osc_phase = phase_offsets[phase];
                        skew_percent = skew_percents[skew];
                        outcomes = outcome_table[skew_percent != 50][corner][goal];
                        search(goal, 1'b1, cycles);
                        if (done !== 1'b1 || !in_outcomes(outcomes, code, miss)) begin
                            string got;
                            got = "no done";
                            if (done === 1'b1)
                                got = $sformatf("%0d/%0d", code, miss);
                            logic_failures++;
                            $display("mismatch %s phase %0d skew %0d target %0d expected %s got %s",
                                     corner_names[corner], phase, skew_percent, goal,
                                     outcome_list(outcomes), got);
                        end
                        if (done === 1'b1) begin
                            if (cycles > cycles_max)
                                cycles_max = cycles;
                            if (goal == FOUR_COUNT_TARGET && cycles > four_count_cycles)
                                four_count_cycles = cycles;
                        end else begin
                            cycles_max = CYCLE_LIMIT;
                        end
                    end
        $display("logic_failures = %0d", logic_failures);
        $display("search_cycles_max = %0d", cycles_max);
        $display("four_count_cycles = %0d", four_count_cycles);
    endtask

    task automatic report_case(input string name, input bit passed);
        if (passed) begin
            $display("case %s pass", name);
        end else begin
            case_failures++;
            $display("case %s fail", name);
        end
    endtask

    // tt table, div4n the exact complement, target 192 with auto high
    task automatic typical_search(input int phase);
        corner_index = 0;
        skew_percent = 50;
        osc_phase = phase_offsets[phase];
        target = 8'd192;
        auto = 1'b1;
    endtask

    // ref absent: nothing moves, code stays at the first trial
    task automatic case_ref_absent();
        bit passed;
        passed = 1'b1;
        typical_search(0);
        en = 1'b0;
        osc_on = 1'b0;
        ref_on = 1'b0;
        #(REF_PERIOD);
        en = 1'b1;
        osc_on = 1'b1;
        repeat (200) begin
            #(REF_HALF);
            if (done !== 1'b0 || code !== 3'd4)
                passed = 1'b0;
        end
        ref_on = 1'b1;
        report_case("ref_absent", passed);
    endtask

    // auto falls during a search, then rises again
    task automatic case_auto_falls();
        bit passed;
        int cycles;
        logic [15:0] outcomes;
        passed = 1'b1;
        typical_search(1);
        start_search(1'b1);
        repeat (20) @(posedge ref_clk);
        #(REF_HALF / 2);
        band = 3'd2;
        auto = 1'b0;
        #(SAMPLE_DELAY);
        if (code !== 3'd2 || done !== 1'b0 || miss !== 1'b0)
            passed = 1'b0;

        // the band pins reach the code without a ref edge
        #(SAMPLE_DELAY);
        band = 3'd5;
        #(SAMPLE_DELAY);
        if (code !== 3'd5)
            passed = 1'b0;
        repeat (60) begin
            @(posedge ref_clk);
            #(SAMPLE_DELAY);
            if (code !== 3'd5 || done !== 1'b0 || miss !== 1'b0)
                passed = 1'b0;
        end

        #(REF_HALF / 2);
        auto = 1'b1;
        outcomes = expected_outcomes(0, 192, 1'b0);
        wait_done(cycles);
        if (done !== 1'b1 || !in_outcomes(outcomes, code, miss) || cycles > CYCLE_BOUND)
            passed = 1'b0;
        band = 3'd3;
        report_case("auto_falls", passed);
    endtask

    // en falls during a search and after one, then rises again
    task automatic case_en_falls();
        bit passed;
        int cycles;
        logic [15:0] outcomes;
        passed = 1'b1;
        typical_search(2);
        outcomes = expected_outcomes(0, 192, 1'b0);
        start_search(1'b1);
        repeat (30) @(posedge ref_clk);
        #(REF_HALF / 2);
        en = 1'b0;
        #(SAMPLE_DELAY);
        if (code !== 3'd4 || done !== 1'b0 || miss !== 1'b0)
            passed = 1'b0;

        #(REF_HALF / 2);
        en = 1'b1;
        wait_done(cycles);
        if (done !== 1'b1 || !in_outcomes(outcomes, code, miss))
            passed = 1'b0;

        // a finished search with miss high
        search(170, 1'b1, cycles);
        if (done !== 1'b1 || miss !== 1'b1)
            passed = 1'b0;
        #(REF_HALF / 2);
        en = 1'b0;
        #(SAMPLE_DELAY);
        if (code !== 3'd4 || done !== 1'b0 || miss !== 1'b0)
            passed = 1'b0;
        report_case("en_falls", passed);
    endtask

    // no div4 edges: zero counts, four of them, band 0 with miss
    task automatic case_dead_oscillator();
        bit passed;
        int cycles;
        passed = 1'b1;
        search(192, 1'b0, cycles);
        if (done !== 1'b1 || code !== 3'd0 || miss !== 1'b1 || cycles != FOUR_COUNT_CYCLES)
            passed = 1'b0;
        report_case("dead_oscillator", passed);
    endtask

    initial begin
        fill_count_options();
        reset_test();
        self_check();
        case_ref_absent();
        case_auto_falls();
        case_en_falls();
        case_dead_oscillator();
        $display("case_failures = %0d", case_failures);
        $finish(0);
    end

endmodule
