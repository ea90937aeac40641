// Huskel VCO, real-number model
//
// The tank resonates where its admittance has no imaginary part: an inductor
// with series loss across the bank capacitance of the band code, the
// varactors' large-signal capacitance at vtune and the present swing, and the
// pair's own large-signal capacitance. Once en is high and the reference has
// arrived, the differential amplitude rises as a delayed exponential, and the
// clock toggles at the tank frequency while the amplitude is up. Every
// parameter is read at start from a file that the model bench writes at one
// corner.

`timescale 1ps / 1fs

module huskel_vco #(
    parameter string PARAMETER_FILE = "huskel_vco.params",
    parameter int AVERAGING_POINTS = 64,
    parameter int TABLE_SIZE = 256
) (
    input  logic       en,
    input  real        vtune,
    input  logic [1:0] band,
    input  real        vdd,
    input  real        iref,
    output logic       clock,
    output real        frequency,
    output real        phase,          // cycles since start-up
    output real        amplitude,      // differential peak, V
    output real        supply_current  // from vdd, iref excluded, A
);

    localparam real PI = 3.141592653589793;
    // The reference has arrived once it is within 10% of its nominal value.
    localparam real REFERENCE_FRACTION = 0.9;

    // Parameters from the file
    real corner_vdd;
    real inductance;
    real series_resistance;
    real bank_capacitance [0:3];
    real device_capacitance;
    real varactor_coupling;
    real cv_volts [0:TABLE_SIZE-1];
    real cv_farads [0:TABLE_SIZE-1];
    int cv_count;
    real final_amplitude;
    real start_dead;
    real start_rise;
    real reference_current;
    real supply_on;
    real supply_slope;
    real supply_off;

    logic loaded = 1'b0;
    logic running = 1'b0;
    real start_time;

    // Parameter file
    function automatic bit present(real value);
        return value == value;
    endfunction

    initial begin : load
        string path;
        string line;
        string key;
        real first;
        real second;
        int file;
        int fields;
        int code;
        real nan;

        nan = 0.0 / 0.0;
        corner_vdd = nan;
        inductance = nan;
        series_resistance = nan;
        device_capacitance = nan;
        varactor_coupling = nan;
        final_amplitude = nan;
        start_dead = nan;
        start_rise = nan;
        reference_current = nan;
        supply_on = nan;
        supply_slope = nan;
        supply_off = nan;
        for (code = 0; code < 4; code++) bank_capacitance[code] = nan;
        cv_count = 0;

        path = PARAMETER_FILE;
        void'($value$plusargs("huskel_vco_parameters=%s", path));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "huskel_vco: cannot open parameter file %s", path);

        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f %f", key, first, second);
            if (fields <= 0 || key.substr(0, 0) == "#") continue;
            if (key == "cv" || key == "bank") begin
                if (fields != 3) $fatal(1, "huskel_vco: %s needs two numbers: %s", key, line);
            end else if (fields != 2) begin
                $fatal(1, "huskel_vco: %s needs one number: %s", key, line);
            end

            if (key == "corner_vdd") corner_vdd = first;
            else if (key == "inductance") inductance = first;
            else if (key == "series_resistance") series_resistance = first;
            else if (key == "device_capacitance") device_capacitance = first;
            else if (key == "varactor_coupling") varactor_coupling = first;
            else if (key == "final_amplitude") final_amplitude = first;
            else if (key == "start_dead") start_dead = first;
            else if (key == "start_rise") start_rise = first;
            else if (key == "reference_current") reference_current = first;
            else if (key == "supply_on") supply_on = first;
            else if (key == "supply_slope") supply_slope = first;
            else if (key == "supply_off") supply_off = first;
            else if (key == "bank") begin
                code = int'(first);
                if (first != code || code < 0 || code > 3) $fatal(1, "huskel_vco: no band code %f", first);
                bank_capacitance[code] = second;
            end else if (key == "cv") begin
                if (cv_count == TABLE_SIZE) $fatal(1, "huskel_vco: more than %0d C-V points", TABLE_SIZE);
                if (cv_count > 0 && first <= cv_volts[cv_count-1])
                    $fatal(1, "huskel_vco: C-V voltages must rise: %s", line);
                cv_volts[cv_count] = first;
                cv_farads[cv_count] = second;
                cv_count++;
            end else begin
                $fatal(1, "huskel_vco: unknown parameter %s", key);
            end
        end
        $fclose(file);

        if (!(present(corner_vdd) && present(inductance) && present(series_resistance)
                && present(device_capacitance) && present(varactor_coupling)
                && present(final_amplitude) && present(start_dead) && present(start_rise)
                && present(reference_current) && present(supply_on) && present(supply_slope)
                && present(supply_off) && present(bank_capacitance[0]) && present(bank_capacitance[1])
                && present(bank_capacitance[2]) && present(bank_capacitance[3])))
            $fatal(1, "huskel_vco: %s lacks a parameter", path);
        if (cv_count < 2) $fatal(1, "huskel_vco: %s holds %0d C-V points", path, cv_count);
        if (inductance <= 0 || final_amplitude <= 0 || start_rise <= 0 || reference_current <= 0)
            $fatal(1, "huskel_vco: inductance, amplitude, rise time and reference must be positive");
        loaded = 1'b1;
    end

    // Small-signal C-V, flat beyond the table's ends
    function automatic real varactor_capacitance(real volts);
        int low;
        int high;
        int middle;
        if (volts <= cv_volts[0]) return cv_farads[0];
        if (volts >= cv_volts[cv_count-1]) return cv_farads[cv_count-1];
        low = 0;
        high = cv_count - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (cv_volts[middle] <= volts) low = middle;
            else high = middle;
        end
        return cv_farads[low] + (cv_farads[high] - cv_farads[low])
            * (volts - cv_volts[low]) / (cv_volts[high] - cv_volts[low]);
    endfunction

    // Large-signal capacitance: the fundamental of i = C(v) dv/dt under a
    // sinusoidal gate swing weights C by 2 cos^2(theta) (E. Hegazi and
    // A. A. Abidi, "Varactor characteristics, oscillator tuning curves, and
    // AM-FM conversion", IEEE JSSC, 2003). A gate moves by the coupling
    // ratio times its tank node's swing, half the differential amplitude.
    function automatic real tank_capacitance(logic [1:0] code, real tune, real swing);
        real theta;
        real sum;
        real gate_swing;
        sum = 0.0;
        gate_swing = varactor_coupling * swing / 2.0;
        for (int k = 0; k < AVERAGING_POINTS; k++) begin
            theta = 2.0 * PI * (k + 0.5) / AVERAGING_POINTS;
            sum += varactor_capacitance(tune - gate_swing * $sin(theta)) * 2.0 * $cos(theta) ** 2;
        end
        return bank_capacitance[code] + sum / AVERAGING_POINTS + device_capacitance;
    endfunction

    // f = 1 / (2 pi sqrt(L C)), less the inductor's series loss
    function automatic real tank_frequency(real capacitance);
        return $sqrt(1.0 / (inductance * capacitance)
            - (series_resistance / inductance) ** 2) / (2.0 * PI);
    endfunction

    function automatic real envelope(real since);
        if (since <= start_dead) return 0.0;
        return final_amplitude * (1.0 - $exp(-(since - start_dead) / start_rise));
    endfunction

    // Enable and reference
    logic reference_present;
    logic ready;
    always @* reference_present = iref >= REFERENCE_FRACTION * reference_current;
    always @* ready = loaded && en === 1'b1 && reference_present;

    always @(posedge ready) begin : start_up
        start_time = $realtime;
        if (start_dead > 0.0) #(start_dead * 1e12);
        running = 1'b1;
    end

    always @(negedge ready) begin
        disable start_up;
        running = 1'b0;
    end

    // Tank state, refreshed at every clock edge and input change
    // The large-signal average is nearly all of the model's run time, so the
    // capacitance is kept until the code, vtune or the swing (by more than
    // 1 uV) moves. Once the envelope has settled, an edge then costs an
    // exponential and a square root instead of the whole average.
    localparam real SWING_STEP = 1e-6;
    real held_capacitance;
    real held_amplitude;
    real held_vtune;
    logic [1:0] held_band;
    logic held = 1'b0;

    task automatic refresh();
        if (running) begin
            amplitude = envelope(($realtime - start_time) * 1e-12);
            if (!held || band !== held_band || vtune != held_vtune
                    || $abs(amplitude - held_amplitude) > SWING_STEP) begin
                held_capacitance = tank_capacitance(band, vtune, amplitude);
                held_band = band;
                held_vtune = vtune;
                held_amplitude = amplitude;
                held = 1'b1;
            end
            frequency = tank_frequency(held_capacitance);
        end else begin
            amplitude = 0.0;
            frequency = 0.0;
        end
    endtask

    always @(running or vtune or band) refresh();

    // Clock
    initial begin
        clock = 1'b0;
        phase = 0.0;
        amplitude = 0.0;
        frequency = 0.0;
    end

    always @(posedge running) begin : oscillator
        phase = 0.0;
        refresh();
        forever begin
            #(0.5e12 / frequency);
            clock = ~clock;
            phase += 0.5;
            refresh();
        end
    end

    always @(negedge running) begin
        disable oscillator;
        clock = 1'b0;
    end

    // Supply current
    // The mirrors scale with the reference; vdd moves the current through the
    // slope taken at the corner.
    always @* begin
        if (!loaded) supply_current = 0.0;
        else if (en !== 1'b1) supply_current = supply_off;
        else supply_current = supply_off + (supply_on + supply_slope * (vdd - corner_vdd) - supply_off)
            * (iref > 0.0 ? iref / reference_current : 0.0);
    end

endmodule
