// Band-select search for the Huskel VCO
//
// On a start, the search sets each band code in turn and asks the loop filter
// to hold vtune at 0.1 V and then at vdd - 0.1 V. After the macro's start-up
// time and a settling time, it counts the f0/4 clock over a window of
// reference cycles, so each code gives the counts at both ends of its range.
// It then keeps the code whose range holds the target count with the largest
// margin, and flags a target that no code holds.
//
// The counter runs on f0/4 and is stopped before the reference domain reads
// it: the window gate crosses into the counter's domain through a
// synchroniser, and returns as an acknowledge that falls once the counter has
// stopped.

module band_select #(
    parameter int COUNT_BITS = 16,
    // 400 ns at a 40 MHz reference, more than the macro's start-up with its
    // divider at every corner
    parameter int STARTUP_CYCLES = 16,
    // 500 ns at 40 MHz for the loop filter to move vtune end to end
    parameter int SETTLE_CYCLES = 20,
    // longest wait for the acknowledge to fall after a window, beyond which
    // the count is void (no f0/4 clock)
    parameter int DRAIN_CYCLES = 8
) (
    input  logic                  reference_clock,
    input  logic                  reset_n,
    input  logic                  count_clock,
    input  logic                  vco_enable,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] target,
    input  logic [7:0]            window_cycles,
    output logic [1:0]            band,
    output logic                  tune_high,
    output logic                  hold_tune,
    output logic                  busy,
    output logic                  done,
    output logic                  no_code,
    output logic signed [COUNT_BITS:0] margin
);

    localparam int NIBBLES = (COUNT_BITS + 3) / 4;
    localparam int TIMER_BITS = 8;

    // Reset synchronisers
    logic [1:0] reference_reset_chain;
    logic reference_reset_n;
    always_ff @(posedge reference_clock or negedge reset_n)
        if (!reset_n) reference_reset_chain <= '0;
        else reference_reset_chain <= {reference_reset_chain[0], 1'b1};
    assign reference_reset_n = reference_reset_chain[1];

    logic [1:0] count_reset_chain;
    logic count_reset_n;
    always_ff @(posedge count_clock or negedge reset_n)
        if (!reset_n) count_reset_chain <= '0;
        else count_reset_chain <= {count_reset_chain[0], 1'b1};
    assign count_reset_n = count_reset_chain[1];

    // Window gate into the counter's domain
    logic gate;
    logic [1:0] gate_chain;
    logic gate_last;
    always_ff @(posedge count_clock or negedge count_reset_n)
        if (!count_reset_n) begin
            gate_chain <= '0;
            gate_last <= 1'b0;
        end else begin
            gate_chain <= {gate_chain[0], gate};
            gate_last <= gate_chain[1];
        end

    // f0/4 counter
    // Each nibble's carry is registered, so that no path at f0/4 spans more
    // than four bits. The carries keep flowing after the gate falls, and the
    // count has settled four clocks later, well before the acknowledge does.
    logic [4*NIBBLES-1:0] count;
    logic [NIBBLES-2:0] carry;
    logic counting;
    logic clearing;
    assign clearing = gate_chain[1] && !gate_last;
    assign counting = gate_chain[1] && gate_last;

    always_ff @(posedge count_clock or negedge count_reset_n)
        if (!count_reset_n) begin
            count <= '0;
            carry <= '0;
        end else if (clearing) begin
            // The edge that clears the count falls inside the window too, so
            // it counts as the first.
            count <= {{(4*NIBBLES-1){1'b0}}, 1'b1};
            carry <= '0;
        end else begin
            for (int nibble = 0; nibble < NIBBLES; nibble++) begin
                if (nibble == 0 ? counting : carry[nibble-1]) begin
                    count[4*nibble +: 4] <= count[4*nibble +: 4] + 4'd1;
                end
                if (nibble < NIBBLES - 1) begin
                    carry[nibble] <= (nibble == 0 ? counting : carry[nibble-1])
                        && count[4*nibble +: 4] == 4'hf;
                end
            end
        end

    // Acknowledge back into the reference domain
    logic [1:0] acknowledge_chain;
    logic acknowledge;
    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) acknowledge_chain <= '0;
        else acknowledge_chain <= {acknowledge_chain[0], gate_chain[1]};
    assign acknowledge = acknowledge_chain[1];

    // Enable and start-up time
    logic [1:0] enable_chain;
    logic [TIMER_BITS-1:0] awake_cycles;
    logic awake;
    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) begin
            enable_chain <= '0;
            awake_cycles <= '0;
        end else begin
            enable_chain <= {enable_chain[0], vco_enable};
            if (!enable_chain[1]) awake_cycles <= '0;
            else if (!awake) awake_cycles <= awake_cycles + 1'b1;
        end
    assign awake = enable_chain[1] && awake_cycles >= TIMER_BITS'(STARTUP_CYCLES);

    // Search
    typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, DRAIN, READ, JUDGE, FINISH} state_t;
    state_t state;

    logic [1:0] code;
    logic level;
    logic [TIMER_BITS-1:0] timer;
    logic [7:0] window_left;
    logic open_clean;
    logic acknowledged;
    logic count_valid;
    logic start_last;
    logic [COUNT_BITS-1:0] first_count;
    logic first_valid;
    logic [COUNT_BITS-1:0] second_count;
    logic second_valid;
    logic [1:0] best_code;
    logic signed [COUNT_BITS:0] best_margin;
    logic best_found;
    logic finished;
    logic missed;

    // Range of the code under test, and how far inside it the target lies
    logic [COUNT_BITS-1:0] lower;
    logic [COUNT_BITS-1:0] upper;
    logic signed [COUNT_BITS:0] above_lower;
    logic signed [COUNT_BITS:0] below_upper;
    logic signed [COUNT_BITS:0] code_margin;
    logic code_valid;
    assign lower = first_count < second_count ? first_count : second_count;
    assign upper = first_count < second_count ? second_count : first_count;
    assign above_lower = $signed({1'b0, target}) - $signed({1'b0, lower});
    assign below_upper = $signed({1'b0, upper}) - $signed({1'b0, target});
    assign code_margin = above_lower < below_upper ? above_lower : below_upper;
    assign code_valid = first_valid && second_valid;

    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) begin
            state <= IDLE;
            code <= '0;
            level <= 1'b0;
            timer <= '0;
            window_left <= '0;
            gate <= 1'b0;
            open_clean <= 1'b0;
            acknowledged <= 1'b0;
            count_valid <= 1'b0;
            start_last <= 1'b0;
            first_count <= '0;
            first_valid <= 1'b0;
            second_count <= '0;
            second_valid <= 1'b0;
            best_code <= '0;
            best_margin <= '0;
            best_found <= 1'b0;
            finished <= 1'b0;
            missed <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE:
                    if (start && !start_last) begin
                        code <= '0;
                        level <= 1'b0;
                        timer <= '0;
                        best_found <= 1'b0;
                        best_code <= '0;
                        best_margin <= '0;
                        finished <= 1'b0;
                        missed <= 1'b0;
                        state <= SETTLE;
                    end

                // The settling time restarts whenever the macro is off or
                // still starting.
                SETTLE:
                    if (!awake) timer <= '0;
                    else if (timer < TIMER_BITS'(SETTLE_CYCLES)) timer <= timer + 1'b1;
                    else begin
                        gate <= 1'b1;
                        open_clean <= !acknowledge;
                        acknowledged <= 1'b0;
                        window_left <= window_cycles;
                        state <= WINDOW;
                    end

                WINDOW: begin
                    if (acknowledge) acknowledged <= 1'b1;
                    if (!awake) begin
                        gate <= 1'b0;
                        timer <= '0;
                        state <= SETTLE;
                    end else if (window_left <= 8'd1) begin
                        gate <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end else begin
                        window_left <= window_left - 1'b1;
                    end
                end

                // A count is kept only if the acknowledge was low when the
                // window opened, rose during it and fell in time.
                DRAIN:
                    if (!acknowledge) begin
                        count_valid <= open_clean && acknowledged;
                        state <= READ;
                    end else if (timer >= TIMER_BITS'(DRAIN_CYCLES)) begin
                        count_valid <= 1'b0;
                        state <= READ;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                READ: begin
                    if (!awake) begin
                        timer <= '0;
                        state <= SETTLE;
                    end else if (!level) begin
                        first_count <= count_valid ? count[COUNT_BITS-1:0] : '0;
                        first_valid <= count_valid;
                        level <= 1'b1;
                        timer <= '0;
                        state <= SETTLE;
                    end else begin
                        second_count <= count_valid ? count[COUNT_BITS-1:0] : '0;
                        second_valid <= count_valid;
                        state <= JUDGE;
                    end
                end

                // Largest margin wins, the lower code on a tie
                JUDGE: begin
                    if (code_valid && (!best_found || code_margin > best_margin)) begin
                        best_found <= 1'b1;
                        best_code <= code;
                        best_margin <= code_margin;
                    end
                    timer <= '0;
                    level <= 1'b0;
                    if (code == 2'd3) state <= FINISH;
                    else begin
                        code <= code + 1'b1;
                        state <= SETTLE;
                    end
                end

                FINISH: begin
                    missed <= !best_found || best_margin < 0;
                    finished <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // Outputs
    // Every output is a register, so that no decoding glitch reaches the
    // bank switches or the loop filter. They follow the search by one
    // reference cycle, done and band together. margin is the best margin so
    // far, final once done rises.
    logic searching;
    assign searching = state != IDLE;

    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) begin
            band <= '0;
            tune_high <= 1'b0;
            hold_tune <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            no_code <= 1'b0;
        end else begin
            band <= searching ? code : best_code;
            tune_high <= searching && level;
            hold_tune <= searching;
            busy <= searching;
            done <= finished;
            no_code <= missed;
        end

    assign margin = best_margin;

endmodule
