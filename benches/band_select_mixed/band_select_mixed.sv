// Synthesised band-select logic for d_cosim, which wants one input vector
// and one output vector. The channel is fixed at 2440 MHz with a 40 MHz
// reference and a window of 80 cycles (2 us), so the target count of f0/4
// is 2.44e9 / 4 * 80 / 40e6 = 1220.

`timescale 1ns / 1ps

// Yosys's netlist, under this file's timescale
`include "band_select.v"

module band_select_mixed (
    input  wire [4:0]  inputs,
    output wire [22:0] outputs
);

    wire [1:0] band;
    wire tune_high;
    wire busy;
    wire done;
    wire no_code;
    wire [16:0] margin;

    band_select logic_under_test (
        .reference_clock(inputs[4]),
        .reset_n(inputs[3]),
        .count_clock(inputs[2]),
        .vco_enable(inputs[1]),
        .start(inputs[0]),
        .target(16'd1220),
        .window_cycles(8'd80),
        .band(band),
        .tune_high(tune_high),
        .hold_tune(),
        .busy(busy),
        .done(done),
        .no_code(no_code),
        .margin(margin)
    );

    assign outputs = {band, tune_high, busy, done, no_code, margin};

endmodule
