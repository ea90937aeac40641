// Reset test of the band-select search: no unknown or floating output from the
// first reference edge after reset through a whole search

`timescale 1ps / 1fs

module reset_test;

    localparam int COUNT_BITS = 16;
    localparam int DONE_LIMIT = 3000;

    logic reset_n = 1'b1;
    logic reference_clock = 1'b0;
    logic count_clock = 1'b0;
    logic counting = 1'b0;
    logic vco_enable = 1'b0;
    logic start = 1'b0;
    logic [COUNT_BITS-1:0] target = 16'd1220;
    logic [7:0] window_cycles = 8'd80;
    logic [1:0] band;
    logic tune_high;
    logic hold_tune;
    logic busy;
    logic done;
    logic no_code;
    logic signed [COUNT_BITS:0] margin;

    band_select #(.COUNT_BITS(COUNT_BITS)) dut (.*);

    always #12500 reference_clock = ~reference_clock;

    // Count clock near f0/4, lower at vdd - 0.1 V and at higher codes, so
    // that each code has a range
    always begin
        #(780 + 40 * (tune_high === 1'b1) + 30 * ($isunknown(band) ? 0 : band));
        if (counting) count_clock = ~count_clock;
    end

    // Every output at every reference edge and every output change
    string case_name;
    bit watching = 1'b0;
    int samples;
    int unknown [7];
    realtime first_unknown [7];
    string names [7] = '{"band", "tune_high", "hold_tune", "busy", "done", "no_code", "margin"};

    function automatic bit [6:0] unknown_outputs();
        return {$isunknown(band), $isunknown(tune_high), $isunknown(hold_tune), $isunknown(busy),
            $isunknown(done), $isunknown(no_code), $isunknown(margin)};
    endfunction

    task automatic sample();
        bit [6:0] flags;
        if (!watching) return;
        flags = unknown_outputs();
        samples++;
        for (int index = 0; index < 7; index++)
            if (flags[6 - index]) begin
                if (unknown[index] == 0) first_unknown[index] = $realtime;
                unknown[index]++;
            end
    endtask

    always @(reference_clock) sample();
    always @(band or tune_high or hold_tune or busy or done or no_code or margin) sample();

    task automatic clear_samples();
        samples = 0;
        foreach (unknown[index]) unknown[index] = 0;
    endtask

    task automatic check(input bit condition, input string text);
        $display("check %s %s %s", case_name, condition ? "pass" : "fail", text);
    endtask

    // Reset asserted 6.1 ns after a reference edge with the count clock
    // stopped, and released 4.3 ns after another. The watch starts at the
    // first reference edge after the assertion.
    task automatic reset_between_edges();
        @(posedge reference_clock);
        counting = 1'b0;
        #6100;
        reset_n = 1'b0;
        @(reference_clock);
        watching = 1'b1;
        repeat (3) @(posedge reference_clock);
        #4300;
        reset_n = 1'b1;
        repeat (2) @(posedge reference_clock);
    endtask

    task automatic search();
        realtime began;
        bit finished;
        string text;
        @(negedge reference_clock);
        vco_enable = 1'b1;
        counting = 1'b1;
        start = 1'b1;
        began = $realtime;
        repeat (2) @(negedge reference_clock);
        start = 1'b0;
        finished = 1'b0;
        for (int cycle = 0; cycle < DONE_LIMIT && !finished; cycle++) begin
            @(negedge reference_clock);
            finished = done === 1'b1;
        end
        repeat (4) @(negedge reference_clock);
        check(finished, $sformatf("done rises within %0d reference cycles of start", DONE_LIMIT));
        check(samples > 0, $sformatf("outputs sampled %0d times", samples));
        foreach (names[index]) begin
            if (unknown[index] == 0)
                text = $sformatf("%s is known at all %0d samples", names[index], samples);
            else
                text = $sformatf("%s is unknown or floating at %0d of %0d samples, first at %.3f ns",
                    names[index], unknown[index], samples, first_unknown[index] * 1e-3);
            check(unknown[index] == 0, text);
        end
        $display("result %s band=%0d no_code=%0b margin=%0d search_us=%.4f", case_name, band, no_code,
            margin, finished ? ($realtime - began) * 1e-6 : -1.0);
    endtask

    int cases = 0;

    initial begin
        // From power-up, with every flip-flop unknown
        case_name = "power_up";
        cases++;
        $display("case %s target=%0d window=%0d reference_mhz=40", case_name, target, window_cycles);
        clear_samples();
        repeat (3) @(posedge reference_clock);
        reset_between_edges();
        search();

        // In the middle of the next search's windows, where the outputs
        // are watched from the start
        case_name = "mid_search";
        cases++;
        $display("case %s target=%0d window=%0d reference_mhz=40", case_name, target, window_cycles);
        clear_samples();
        @(negedge reference_clock);
        start = 1'b1;
        repeat (2) @(negedge reference_clock);
        start = 1'b0;
        repeat (400) @(negedge reference_clock);
        vco_enable = 1'b0;
        reset_between_edges();
        search();

        $display("end cases=%0d", cases);
        $finish(0);
    end

endmodule
