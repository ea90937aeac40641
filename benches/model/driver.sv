// Drives the Huskel VCO model through a start-up and a list of operating points

`timescale 1ps / 1fs

module driver;

    logic en = 1'b0;
    logic [1:0] band = 2'd1;
    real vtune;
    real vdd;
    real iref;
    logic clock;
    real frequency;
    real phase;
    real amplitude;
    real supply_current;

    huskel_vco vco (.*);

    localparam int CYCLES = 20;

    // Enable to 90% of the final amplitude, on the model's own output
    task automatic start_up(input real final_amplitude, output real amp90, output real first_edge);
        realtime enable;
        en = 1'b0;
        #100000;
        en = 1'b1;
        enable = $realtime;
        @(posedge clock);
        first_edge = ($realtime - enable) * 1e-12;
        while (amplitude < 0.9 * final_amplitude) @(clock);
        amp90 = ($realtime - enable) * 1e-12;
    endtask

    // Clock frequency over whole cycles, from the rising edges
    task automatic clock_frequency(output real hertz);
        realtime first;
        @(posedge clock);
        first = $realtime;
        repeat (CYCLES) @(posedge clock);
        hertz = CYCLES / (($realtime - first) * 1e-12);
    endtask

    initial begin
        string points;
        string line;
        int file;
        int fields;
        int index;
        int code;
        real tune;
        real supply;
        real reference;
        real settled;
        real amp90;
        real first_edge;
        real hertz;

        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "driver: +vdd= is missing");
        if (!$value$plusargs("iref=%f", iref)) $fatal(1, "driver: +iref= is missing");
        if (!$value$plusargs("points=%s", points)) $fatal(1, "driver: +points= is missing");
        vtune = vdd / 2.0;

        // start-up at band code 1 and vtune at vdd/2, twice, so that the
        // second run starts from a disable
        en = 1'b1;
        #2000000;
        settled = amplitude;
        start_up(settled, amp90, first_edge);
        #2000000;
        $display("amplitude_v = %.10g", amplitude);
        $display("amp90_ns = %.10g", amp90 * 1e9);
        $display("first_edge_ns = %.10g", first_edge * 1e9);
        $display("supply_ma = %.10g", supply_current * 1e3);
        clock_frequency(hertz);
        $display("start_clock_hz = %.10g", hertz);
        $display("start_frequency_hz = %.10g", frequency);

        // operating points: code, vtune, vdd and iref a line
        file = $fopen(points, "r");
        if (file == 0) $fatal(1, "driver: cannot open %s", points);
        index = 0;
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%d %f %f %f", code, tune, supply, reference);
            if (fields <= 0) continue;
            if (fields != 4 || code < 0 || code > 3) $fatal(1, "driver: bad point: %s", line);
            band = code[1:0];
            vtune = tune;
            vdd = supply;
            iref = reference;
            #2000;
            $display("frequency_%0d = %.10g", index, frequency);
            $display("amplitude_%0d = %.10g", index, amplitude);
            $display("supply_%0d = %.10g", index, supply_current);
            if (frequency > 0.0) begin
                clock_frequency(hertz);
                $display("clock_%0d = %.10g", index, hertz);
            end
            index++;
        end
        $fclose(file);
        $display("points = %0d", index);
        $finish;
    end

endmodule
