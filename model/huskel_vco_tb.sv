// Self-checking testbench of the Huskel VCO model

`timescale 1ps / 1fs

module huskel_vco_tb;

    logic en = 1'b0;
    logic [1:0] band = 2'd1;
    real vtune = 0.6;
    real vdd = 1.2;
    real iref = 50e-6;
    logic clock;
    real frequency;
    real phase;
    real amplitude;
    real supply_current;

    huskel_vco vco (.*);

    localparam real TUNE_STEP = 0.01;
    localparam int CYCLES = 50;

    int checks = 0;
    int failures = 0;
    realtime disabled_since = 0;
    bit watching = 1'b0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $error("%0t ps: %s", $realtime, message);
        end
    endtask

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // Unknown and NaN outputs, at every change after reset
    always @(clock or frequency or phase or amplitude or supply_current) begin
        if (watching) begin
            check(clock === 1'b0 || clock === 1'b1, "clock is unknown");
            check(finite(frequency) && finite(phase) && finite(amplitude) && finite(supply_current),
                $sformatf("an output is not a finite number: f %g, phase %g, amplitude %g, supply %g",
                    frequency, phase, amplitude, supply_current));
        end
    end

    // No clock while en is low or the reference is missing; the clock
    // parks low in the same step as en falls.
    always @(negedge en) disabled_since = $realtime;
    always @(clock) begin
        if (watching && en !== 1'b1 && $realtime > disabled_since)
            check(1'b0, "clock edge while en is low");
        if (watching && iref < 0.5 * vco.reference_current)
            check(1'b0, "clock edge without the reference");
    end

    task automatic clock_frequency(output real hertz);
        realtime first;
        @(posedge clock);
        first = $realtime;
        repeat (CYCLES) @(posedge clock);
        hertz = CYCLES / (($realtime - first) * 1e-12);
    endtask

    // Start-up from the event at "start": the first edge no sooner than the
    // dead time, and 90% of the final amplitude at dead + rise ln(10)
    task automatic start_up(input realtime start, input string what);
        real expected;
        real amp90;
        @(posedge clock);
        check(($realtime - start) * 1e-12 >= vco.start_dead,
            $sformatf("first edge %0t ps after %s, before the dead time %g s", $realtime - start, what, vco.start_dead));
        while (amplitude < 0.9 * vco.final_amplitude) @(clock);
        amp90 = ($realtime - start) * 1e-12;
        expected = vco.start_dead + vco.start_rise * $ln(10.0);
        check(amp90 >= expected && amp90 <= expected + 0.5 / frequency,
            $sformatf("amplitude reaches 90%% %g s after %s, expected %g s", amp90, what, expected));
    endtask

    initial begin
        real hertz;
        real previous;
        real lowest [0:3];
        real highest [0:3];
        real direction;
        real expected_supply;
        realtime start;
        int code;

        // reset
        #1000;
        watching = 1'b1;
        check(clock === 1'b0 && frequency == 0.0 && amplitude == 0.0, "oscillating after reset with en low");
        check(supply_current == vco.supply_off, $sformatf("disabled supply %g A, expected %g A", supply_current, vco.supply_off));

        // en low with the reference present
        #500000;
        check(frequency == 0.0 && amplitude == 0.0, "oscillating while en is low");

        // start-up after en
        en = 1'b1;
        start = $realtime;
        start_up(start, "en");
        #(20 * vco.start_rise * 1e12);
        check(amplitude >= 0.999 * vco.final_amplitude && amplitude <= vco.final_amplitude,
            $sformatf("final amplitude %g V, parameter %g V", amplitude, vco.final_amplitude));
        check(supply_current > vco.supply_off, "supply current does not rise with en");

        // clock against the frequency output
        clock_frequency(hertz);
        check(hertz > 0.0 && (hertz / frequency - 1.0) ** 2 < 1e-8,
            $sformatf("clock at %g Hz, frequency output %g Hz", hertz, frequency));

        // tuning within each code
        for (code = 0; code < 4; code++) begin
            band = code[1:0];
            vtune = 0.1;
            #1000;
            previous = frequency;
            lowest[code] = frequency;
            highest[code] = frequency;
            direction = 0.0;
            for (vtune = 0.1 + TUNE_STEP; vtune <= vdd - 0.1 + 1e-9; vtune += TUNE_STEP) begin
                #1000;
                check(frequency != previous && (direction == 0.0 || (frequency - previous) * direction > 0.0),
                    $sformatf("code %0d: tuning not monotonic at %.3f V (%g then %g Hz)", code, vtune, previous, frequency));
                direction = frequency - previous;
                previous = frequency;
                lowest[code] = frequency < lowest[code] ? frequency : lowest[code];
                highest[code] = frequency > highest[code] ? frequency : highest[code];
            end
        end

        // adjacent codes overlap, code 0 highest
        for (code = 0; code < 3; code++) begin
            check(highest[code] > highest[code+1] && lowest[code] > lowest[code+1],
                $sformatf("code %0d does not lie above code %0d", code, code + 1));
            check(lowest[code] < highest[code+1],
                $sformatf("codes %0d and %0d do not overlap: %g Hz against %g Hz", code, code + 1, lowest[code], highest[code+1]));
        end

        // supply over vdd
        band = 2'd1;
        vtune = 0.6;
        vdd = 1.32;
        #1000;
        expected_supply = vco.supply_off + (vco.supply_on + vco.supply_slope * (vdd - vco.corner_vdd)
            - vco.supply_off) * iref / vco.reference_current;
        check((supply_current - expected_supply) ** 2 < 1e-18,
            $sformatf("supply %g A at %.2f V, expected %g A", supply_current, vdd, expected_supply));
        vdd = 1.2;

        // disable
        en = 1'b0;
        #1;
        check(clock === 1'b0 && frequency == 0.0 && amplitude == 0.0, "still oscillating after en fell");
        check(supply_current == vco.supply_off, "supply current does not fall with en");
        #200000;

        // late reference
        iref = 0.0;
        en = 1'b1;
        #500000;
        check(frequency == 0.0 && amplitude == 0.0, "oscillating without the reference");
        iref = 50e-6;
        start = $realtime;
        start_up(start, "the reference");

        // a short disable re-arms the start-up
        en = 1'b0;
        #10000;
        en = 1'b1;
        start = $realtime;
        start_up(start, "a short disable");

        if (failures > 0) $fatal(1, "huskel_vco_tb: %0d of %0d checks failed", failures, checks);
        $display("huskel_vco_tb: %0d checks passed", checks);
        $finish;
    end

endmodule
