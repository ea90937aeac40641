// Self-checking testbench of the band-select search around the Huskel VCO model

`timescale 1ps / 1fs

module testbench #(
    // The late-start run shortens the logic's settling below the macro's
    // start-up, with a loop filter fast enough for it, so that only the
    // start-up wait keeps its first window after the clock.
    parameter int SETTLE_CYCLES = 20,
    parameter real FILTER_TAU = 50e-9
);

    localparam int COUNT_BITS = 16;
    localparam real LOW_TUNE = 0.1;
    localparam int DONE_LIMIT = 3000;

    // Pass marks
    localparam real LEAST_MARGIN_MHZ = 2.75;
    localparam real MARGIN_SPREAD_COUNTS = 2.0;
    // Each count lies within one of f0/4 times the window and the target is
    // exact, so the margin output lies within one count of the true margin.
    // The tenth on top is headroom for rounding.
    localparam real MARGIN_ERROR_COUNTS = 1.1;
    localparam real OUTSIDE_MHZ = 5.0;

    // Stand-ins
    // Each change of vtune costs the model a whole large-signal average, so
    // the filter steps once every time constant and lands once within 1 mV.
    // That is at most nine time constants after a change of level at any
    // corner's vdd (450 ns, inside the logic's 500 ns of settling; 180 ns
    // in the late-start run, inside its 200 ns).
    localparam real FILTER_STEP = FILTER_TAU;
    localparam real FILTER_LANDING = 1e-3;
    localparam real FREE_RUN_HZ = 380e6;
    localparam real SWEEP_STEP = 0.05;

    typedef enum {IN_BAND, OUTSIDE, REACHED, CODE_VOID, ALL_VOID} expectation_t;
    typedef enum {STEADY, ENABLE_WITH_START, ENABLE_DROPPED, ENABLE_DROPPED_LATE, CLOCK_STALLED,
        CLOCK_DEAD} disturbance_t;
    // The code whose first window a stalled clock voids
    localparam int STALLED_CODE = 1;

    // Logic under test
    logic reset_n = 1'b0;
    logic reference_clock = 1'b0;
    real reference_mhz = 40.0;
    logic [7:0] window_cycles = 8'd80;
    logic enable = 1'b0;
    logic start = 1'b0;
    logic [COUNT_BITS-1:0] target = '0;
    logic count_clock = 1'b0;
    logic [1:0] band;
    logic tune_high;
    logic hold_tune;
    logic busy;
    logic done;
    logic no_code;
    logic signed [COUNT_BITS:0] margin;

    band_select #(.COUNT_BITS(COUNT_BITS), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .reference_clock, .reset_n, .count_clock, .vco_enable(enable), .start, .target,
        .window_cycles, .band, .tune_high, .hold_tune, .busy, .done, .no_code, .margin
    );

    always #(0.5e6 / reference_mhz) reference_clock = ~reference_clock;

    // Macro
    real vtune = 0.6;
    real vdd = 1.2;
    real iref = 0.0;
    logic vco_clock;
    real frequency;
    real phase;
    real amplitude;
    real supply_current;

    huskel_vco vco (
        .en(enable), .vtune, .band, .vdd, .iref, .clock(vco_clock),
        .frequency, .phase, .amplitude, .supply_current
    );

    // Divider: I at f0/2, then f0/4 from I
    logic in_phase = 1'b0;
    always @(posedge vco_clock) in_phase = ~in_phase;
    logic stalled = 1'b0;
    always @(posedge in_phase) if (!stalled) count_clock = ~count_clock;

    // Until the oscillator runs, the stage runs on its own whenever en is
    // high (design review finding 41).
    always begin
        wait (enable === 1'b1 && frequency == 0.0);
        #(0.25e12 / FREE_RUN_HZ);
        if (enable === 1'b1 && frequency == 0.0) in_phase = ~in_phase;
    end

    // Loop filter, held at either end of the range while the search asks
    real aim;
    always begin
        #(FILTER_STEP * 1e12);
        if (hold_tune === 1'b1) begin
            aim = tune_high ? vdd - LOW_TUNE : LOW_TUNE;
            if ($abs(vtune - aim) <= FILTER_LANDING) begin
                if (vtune != aim) vtune = aim;
            end else begin
                vtune = aim + (vtune - aim) * $exp(-FILTER_STEP / FILTER_TAU);
            end
        end
    end

    // Truth: a second model on the same file, driven by the testbench alone
    logic truth_enable = 1'b0;
    real truth_vtune = 0.6;
    logic [1:0] truth_band = 2'd0;
    logic truth_clock;
    real truth_frequency;
    real truth_phase;
    real truth_amplitude;
    real truth_supply;

    huskel_vco truth (
        .en(truth_enable), .vtune(truth_vtune), .band(truth_band), .vdd, .iref,
        .clock(truth_clock), .frequency(truth_frequency), .phase(truth_phase),
        .amplitude(truth_amplitude), .supply_current(truth_supply)
    );

    real low_tune_mhz [4];
    real high_tune_mhz [4];
    real range_low [4];
    real range_high [4];
    real reach_low [4];
    real reach_high [4];

    string label;

    task automatic learn_truth();
        real volts;
        real mhz;
        int step;

        // Settled once the envelope has reached its final value exactly
        truth_enable = 1'b1;
        for (step = 0; step < 4000; step++) begin
            #1000;
            if (truth_frequency > 0.0 && truth_amplitude >= truth.final_amplitude) break;
        end
        if (step == 4000) $fatal(1, "testbench: the truth model has not settled 4 us after enable");

        for (int code = 0; code < 4; code++) begin
            truth_band = code;
            reach_low[code] = 1e30;
            reach_high[code] = -1e30;
            for (int point = 0; ; point++) begin
                volts = LOW_TUNE + point * SWEEP_STEP;
                if (volts > vdd - LOW_TUNE - 1e-9) volts = vdd - LOW_TUNE;
                truth_vtune = volts;
                #1;
                mhz = truth_frequency * 1e-6;
                if (point == 0) low_tune_mhz[code] = mhz;
                if (mhz < reach_low[code]) reach_low[code] = mhz;
                if (mhz > reach_high[code]) reach_high[code] = mhz;
                if (volts == vdd - LOW_TUNE) begin
                    high_tune_mhz[code] = mhz;
                    break;
                end
            end
            range_low[code] = low_tune_mhz[code] < high_tune_mhz[code] ? low_tune_mhz[code] : high_tune_mhz[code];
            range_high[code] = low_tune_mhz[code] < high_tune_mhz[code] ? high_tune_mhz[code] : low_tune_mhz[code];
            $display("truth %s code=%0d low_tune_mhz=%.4f high_tune_mhz=%.4f reach_low_mhz=%.4f reach_high_mhz=%.4f",
                label, code, low_tune_mhz[code], high_tune_mhz[code], reach_low[code], reach_high[code]);
        end
        truth_enable = 1'b0;
    endtask

    // Count units
    function automatic real mhz_per_count();
        return 4.0 * reference_mhz / window_cycles;
    endfunction

    function automatic int count_of(input real mhz);
        return $rtoi(mhz / mhz_per_count() + 0.5);
    endfunction

    // How far inside a code's measured range the target lies
    function automatic real true_margin(input int code, input real mhz);
        real above;
        real below;
        above = mhz - range_low[code];
        below = range_high[code] - mhz;
        return above < below ? above : below;
    endfunction

    // Codes from the highest range down
    int order [4];
    task automatic sort_codes();
        int held;
        for (int code = 0; code < 4; code++) order[code] = code;
        for (int first = 0; first < 3; first++)
            for (int second = first + 1; second < 4; second++)
                if (range_low[order[second]] + range_high[order[second]]
                        > range_low[order[first]] + range_high[order[first]]) begin
                    held = order[first];
                    order[first] = order[second];
                    order[second] = held;
                end
    endtask

    // Overlap of neighbours in that order
    function automatic real overlap_lower(input int pair);
        return range_low[order[pair]] > range_low[order[pair+1]] ? range_low[order[pair]] : range_low[order[pair+1]];
    endfunction

    function automatic real overlap_upper(input int pair);
        return range_high[order[pair]] < range_high[order[pair+1]] ? range_high[order[pair]] : range_high[order[pair+1]];
    endfunction

    function automatic real overlap_middle(input int pair);
        return (overlap_lower(pair) + overlap_upper(pair)) / 2.0;
    endfunction

    function automatic string pair_name(input int pair);
        int first;
        int second;
        first = order[pair] < order[pair+1] ? order[pair] : order[pair+1];
        second = order[pair] < order[pair+1] ? order[pair+1] : order[pair];
        return $sformatf("%0d_%0d", first, second);
    endfunction

    // Checks
    int cases = 0;
    string case_name;

    task automatic check(input bit condition, input string text);
        $display("check %s %s %s", case_name, condition ? "pass" : "fail", text);
    endtask

    realtime done_time = -1.0;
    always @(posedge done) done_time = $realtime;

    // Windows that open while the oscillator is off
    int opened_off = 0;
    always @(posedge dut.gate) if (frequency == 0.0) opened_off++;

    // Code 1's first window, found from the logic's own gate
    task automatic await_window(output bit found);
        found = 1'b0;
        for (int cycle = 0; cycle < DONE_LIMIT && !found; cycle++) begin
            @(negedge reference_clock);
            found = busy === 1'b1 && band === 2'd1 && dut.gate === 1'b1;
        end
        check(found, "code 1's first window opened");
    endtask

    // Enable dropped for 8 reference cycles, from a given cycle of code 1's
    // first window
    task automatic drop_enable(input int into_window);
        bit found;
        await_window(found);
        if (!found) return;
        repeat (into_window) @(negedge reference_clock);
        enable = 1'b0;
        repeat (8) @(negedge reference_clock);
        enable = 1'b1;
    endtask

    // Count clock stopped from 20 cycles into code 1's first window until
    // past the drain's time-out, so that its acknowledge never falls in time
    task automatic stall_clock();
        bit found;
        await_window(found);
        if (!found) return;
        repeat (20) @(negedge reference_clock);
        stalled = 1'b1;
        repeat (window_cycles - 20 + 15) @(negedge reference_clock);
        stalled = 1'b0;
    endtask

    task automatic run_case(input string name, input int count, input expectation_t expectation,
            input bit rated, input bit timed, input disturbance_t disturbance = STEADY);
        realtime began;
        real search_us;
        real target_mhz;
        real margins [4];
        real margin_mhz;
        int best;
        int best_other;
        int chosen;
        int opened_before;
        bit finished;
        bit known;

        case_name = {label, "_", name};
        cases++;
        $display("case %s target=%0d window=%0d reference_mhz=%.4g", case_name, count, window_cycles, reference_mhz);
        target_mhz = count * mhz_per_count();

        @(negedge reference_clock);
        target = count;
        opened_before = opened_off;
        if (disturbance == ENABLE_WITH_START) enable = 1'b1;
        if (disturbance == CLOCK_DEAD) stalled = 1'b1;
        start = 1'b1;
        began = $realtime;
        fork
            begin
                repeat (2) @(negedge reference_clock);
                start = 1'b0;
            end
            if (disturbance == ENABLE_DROPPED) drop_enable(38);
            // 2 cycles before the window ends, so that the logic sees the
            // drop only while it drains and reads
            if (disturbance == ENABLE_DROPPED_LATE) drop_enable(window_cycles - 2);
            if (disturbance == CLOCK_STALLED) stall_clock();
        join
        finished = 1'b0;
        for (int cycle = 0; cycle < DONE_LIMIT && !finished; cycle++) begin
            @(negedge reference_clock);
            finished = done === 1'b1 && done_time > began;
        end
        search_us = (done_time - began) * 1e-6;
        stalled = 1'b0;

        check(finished, $sformatf("done rises within %0d reference cycles of start", DONE_LIMIT));
        check(opened_off == opened_before,
            $sformatf("no window opened while the oscillator was off (%0d did)", opened_off - opened_before));
        // Icarus 13 can give 0 for !$isunknown of a concatenation passed straight
        // to a task, so the result is taken first.
        known = !$isunknown(band) && !$isunknown(no_code) && !$isunknown(margin);
        check(known, $sformatf("band %b, no_code %b and margin %b are known", band, no_code, margin));

        best = 0;
        best_other = STALLED_CODE == 0 ? 1 : 0;
        for (int code = 0; code < 4; code++) begin
            margins[code] = true_margin(code, target_mhz);
            if (margins[code] > margins[best]) best = code;
            if (code != STALLED_CODE && margins[code] > margins[best_other]) best_other = code;
        end
        chosen = known ? band : 0;
        margin_mhz = $signed(margin) * mhz_per_count();

        case (expectation)
            IN_BAND, REACHED: begin
                check(no_code === 1'b0, "no_code is low");
                if (expectation == IN_BAND) begin
                    check(margins[chosen] >= LEAST_MARGIN_MHZ,
                        $sformatf("code %0d holds %.3f MHz with %.3f MHz of margin, at least %.2f", chosen,
                            target_mhz, margins[chosen], LEAST_MARGIN_MHZ));
                    check(margins[chosen] >= margins[best] - MARGIN_SPREAD_COUNTS * mhz_per_count(),
                        $sformatf("code %0d's margin of %.3f MHz is within %.1f counts of code %0d's %.3f MHz",
                            chosen, margins[chosen], MARGIN_SPREAD_COUNTS, best, margins[best]));
                end else begin
                    check(reach_low[chosen] <= target_mhz && target_mhz <= reach_high[chosen],
                        $sformatf("code %0d reaches %.3f MHz within its %.3f to %.3f MHz", chosen, target_mhz,
                            reach_low[chosen], reach_high[chosen]));
                end
                check($abs(margin_mhz - margins[chosen]) <= MARGIN_ERROR_COUNTS * mhz_per_count(),
                    $sformatf("margin output of %0d counts (%.3f MHz) is within %.1f counts of code %0d's %.3f MHz",
                        $signed(margin), margin_mhz, MARGIN_ERROR_COUNTS, chosen, margins[chosen]));
            end
            OUTSIDE: begin
                check(no_code === 1'b1, "no_code is high");
                check(margins[chosen] >= margins[best] - MARGIN_SPREAD_COUNTS * mhz_per_count(),
                    $sformatf("band carries code %0d, %.3f MHz from the target, within %.1f counts of the closest, code %0d at %.3f MHz",
                        chosen, margins[chosen], MARGIN_SPREAD_COUNTS, best, margins[best]));
                check($abs(margin_mhz - margins[best]) <= MARGIN_ERROR_COUNTS * mhz_per_count(),
                    $sformatf("margin output of %0d counts (%.3f MHz) is within %.1f counts of the best, %.3f MHz at code %0d",
                        $signed(margin), margin_mhz, MARGIN_ERROR_COUNTS, margins[best], best));
            end
            // The target lies in the voided code alone, so the search must
            // miss it and carry the closest of the others.
            CODE_VOID: begin
                check(best == STALLED_CODE && margins[best_other] < 0.0,
                    $sformatf("the target %.3f MHz lies in code %0d alone", target_mhz, STALLED_CODE));
                check(no_code === 1'b1, "no_code is high");
                check(chosen != STALLED_CODE
                        && margins[chosen] >= margins[best_other] - MARGIN_SPREAD_COUNTS * mhz_per_count(),
                    $sformatf("band carries code %0d, %.3f MHz from the target, within %.1f counts of the closest other, code %0d at %.3f MHz",
                        chosen, margins[chosen], MARGIN_SPREAD_COUNTS, best_other, margins[best_other]));
            end
            ALL_VOID: begin
                check(no_code === 1'b1 && band === 2'd0 && margin === '0,
                    $sformatf("every count void: no_code %b, band %0d and margin %0d, not 1, 0 and 0",
                        no_code, band, $signed(margin)));
            end
        endcase

        $display("result %s band=%0d no_code=%0b margin=%0d search_us=%.4f", case_name, band, no_code,
            $signed(margin), finished ? search_us : -1.0);
        if (timed && finished) $display("figure %s search_time_us %.4f", case_name, search_us);
        if (rated) $display("figure %s margin_mhz %.4f", case_name, margins[chosen]);

        // A search that never ends would spoil the cases after it.
        if (!finished) begin
            @(negedge reference_clock);
            reset_n = 1'b0;
            repeat (4) @(negedge reference_clock);
            reset_n = 1'b1;
        end
    endtask

    // Cases
    task automatic corner_cases();
        int ism_mhz [3] = '{2402, 2440, 2480};
        real lowest;
        real highest;
        lowest = 1e30;
        highest = -1e30;
        for (int code = 0; code < 4; code++) begin
            if (reach_low[code] < lowest) lowest = reach_low[code];
            if (reach_high[code] > highest) highest = reach_high[code];
        end
        for (int pair = 0; pair < 3; pair++)
            run_case({"overlap_", pair_name(pair)}, count_of(overlap_middle(pair)), IN_BAND, 1'b1, 1'b1);
        foreach (ism_mhz[index])
            run_case($sformatf("ism_%0d", ism_mhz[index]), count_of(ism_mhz[index]), IN_BAND, 1'b1, 1'b1);
        run_case("below", $rtoi($floor((lowest - OUTSIDE_MHZ) / mhz_per_count())), OUTSIDE, 1'b0, 1'b1);
        run_case("above", $rtoi($ceil((highest + OUTSIDE_MHZ) / mhz_per_count())), OUTSIDE, 1'b0, 1'b1);
    endtask

    initial begin
        if (!$value$plusargs("label=%s", label)) $fatal(1, "testbench: +label=NAME is missing");
        #1;
        vdd = vco.corner_vdd;
        iref = vco.reference_current;
        repeat (4) @(negedge reference_clock);
        reset_n = 1'b1;

        learn_truth();
        sort_codes();

        // The macro is up before the searches, except where a case starts it.
        if (!$test$plusargs("late_start")) begin
            enable = 1'b1;
            repeat (40) @(negedge reference_clock);
        end

        if ($test$plusargs("corner")) corner_cases();

        if ($test$plusargs("enable_drop")) begin
            run_case("enable_drop", count_of(2440), IN_BAND, 1'b0, 1'b0, ENABLE_DROPPED);
            run_case("enable_drop_late", count_of(2440), IN_BAND, 1'b0, 1'b0, ENABLE_DROPPED_LATE);
        end

        // A count clock that stops inside a window voids that count, and
        // one that never runs voids every count.
        if ($test$plusargs("clock_stall")) begin
            run_case("clock_stalled", count_of(2440), CODE_VOID, 1'b0, 1'b0, CLOCK_STALLED);
            run_case("clock_dead", count_of(2440), ALL_VOID, 1'b0, 1'b0, CLOCK_DEAD);
        end

        if ($test$plusargs("reference16")) begin
            @(negedge reference_clock);
            reference_mhz = 16.0;
            window_cycles = 8'd32;
            run_case({"reference16_overlap_", pair_name(1)}, count_of(overlap_middle(1)), IN_BAND, 1'b0, 1'b0);
            reference_mhz = 40.0;
            window_cycles = 8'd80;
        end

        // 2 MHz inside the upper code's end of the highest overlap, where the
        // two codes' margins differ by about two counts of a 2 us window, and
        // again with a 4 us window
        if ($test$plusargs("overlap_edge")) begin
            run_case({"edge_", pair_name(0)}, count_of(overlap_lower(0) + 2.0), IN_BAND, 1'b0, 1'b0);
            @(negedge reference_clock);
            window_cycles = 8'd160;
            run_case({"edge_", pair_name(0), "_window4"}, count_of(overlap_lower(0) + 2.0), IN_BAND, 1'b0, 1'b0);
            window_cycles = 8'd80;
        end

        // The narrowest overlap
        if ($test$plusargs("overlap2")) begin
            int narrowest;
            narrowest = 0;
            for (int pair = 1; pair < 3; pair++)
                if (overlap_upper(pair) - overlap_lower(pair) < overlap_upper(narrowest) - overlap_lower(narrowest))
                    narrowest = pair;
            run_case({"overlap_", pair_name(narrowest)}, count_of(overlap_middle(narrowest)), REACHED, 1'b0, 1'b0);
        end

        // Just inside the measured top of the highest code, below the top
        // of its curve
        if ($test$plusargs("rising_low")) begin
            run_case("top", $rtoi($floor(range_high[order[0]] / mhz_per_count() - 0.25)), REACHED, 1'b0, 1'b0);
            check(reach_high[order[0]] >= range_high[order[0]] + 0.5,
                $sformatf("the file's code %0d rises from %.3f MHz at 0.1 V to %.3f MHz", order[0],
                    range_high[order[0]], reach_high[order[0]]));
        end

        if ($test$plusargs("rising_whole")) begin
            run_case({"overlap_", pair_name(1)}, count_of(overlap_middle(1)), IN_BAND, 1'b0, 1'b0);
            run_case("ism_2480", count_of(2480), IN_BAND, 1'b0, 1'b0);
            for (int code = 0; code < 4; code++)
                check(high_tune_mhz[code] > low_tune_mhz[code] && reach_low[code] == low_tune_mhz[code]
                        && reach_high[code] == high_tune_mhz[code],
                    $sformatf("the file's code %0d rises from %.3f MHz at 0.1 V to %.3f MHz", code,
                        low_tune_mhz[code], high_tune_mhz[code]));
        end

        // 6 MHz below the top of the first window's code, so a first window
        // that opened before the clock would read that end low and lose the
        // target
        if ($test$plusargs("late_start"))
            run_case("with_enable", count_of(range_high[order[0]] - 6.0), IN_BAND, 1'b0, 1'b0, ENABLE_WITH_START);

        $display("end cases=%0d", cases);
        $finish(0);
    end

endmodule
