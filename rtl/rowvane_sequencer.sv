// Start-up sequencer, band search and lock watch

module rowvane_sequencer #(
    parameter int BIAS_CYCLES = 4000,
    parameter int PRESET_CYCLES = 4096,
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 4096,
    parameter int LOCK_WINDOWS = 4,
    parameter int REACH = 16,
    parameter int COUNT_BITS = $clog2(WINDOW_CYCLES)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic                  auto_recal,
    input  logic                  band_override,
    input  logic [3:0]            band_ovr,
    input  logic                  ctrl_write,
    input  logic                  div_write,
    input  logic                  lost_clear,
    input  logic                  done,
    input  logic [COUNT_BITS-1:0] count,
    input  logic                  steady,
    input  logic                  slip,
    output logic [3:0]            band,
    output logic                  vc_preset,
    output logic                  cp_en,
    output logic                  ring_en,
    output logic                  dcc_en,
    output logic                  monitor_hold,
    output logic                  searching,
    output logic                  locked,
    output logic                  lost_lock,
    output logic                  cal_fail
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(WINDOW_CYCLES / 16);
    localparam logic [COUNT_BITS-1:0] LOCK_LOW = TARGET - 1'b1;
    localparam logic [COUNT_BITS-1:0] LOCK_HIGH = TARGET + 1'b1;
    localparam logic [COUNT_BITS-1:0] HOLD_LOW = TARGET - COUNT_BITS'(2);
    localparam logic [COUNT_BITS-1:0] HOLD_HIGH = TARGET + COUNT_BITS'(2);
    localparam logic [COUNT_BITS-1:0] FAR_LOW = TARGET - COUNT_BITS'(REACH);
    localparam logic [COUNT_BITS-1:0] FAR_HIGH = TARGET + COUNT_BITS'(REACH);
    localparam int LONGEST = BIAS_CYCLES > PRESET_CYCLES ? BIAS_CYCLES : PRESET_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);
    localparam logic [TIMER_BITS-1:0] BIAS_LOAD = TIMER_BITS'(BIAS_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] PRESET_LOAD = TIMER_BITS'(PRESET_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LOAD = TIMER_BITS'(SETTLE_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE,
        BIAS_WAIT,
        PRESET,
        SEARCH,
        TRACK
    } state_t;

    state_t                state, state_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [3:0]            trial, trial_next;
    logic [3:0]            step, step_next;
    logic [3:0]            kept, kept_next;
    logic [3:0]            result, result_next;
    logic [COUNT_BITS-1:0] below, below_next;
    logic [COUNT_BITS-1:0] above, above_next;
    logic                  have_below, have_below_next;
    logic                  have_above, have_above_next;
    logic                  neighbour, neighbour_next;
    logic [2:0]            good, good_next;
    logic                  locked_next;
    logic                  cal_fail_next;

    logic       within_lock;
    logic       within_hold;
    logic       lose;
    logic       recal;
    logic       finished;
    logic       measure_zero;
    logic [3:0] chosen;
    logic       unreachable;

    assign within_lock = count >= LOCK_LOW && count <= LOCK_HIGH;
    assign within_hold = count >= HOLD_LOW && count <= HOLD_HIGH;
    assign lose = state == TRACK && locked && (slip || (done && !within_hold));
    assign recal = lose && auto_recal && !cal_fail;

    // Judge a search window
    always_comb begin
        kept_next = kept;
        below_next = below;
        above_next = above;
        have_below_next = have_below;
        have_above_next = have_above;
        if (count <= TARGET) begin
            kept_next = trial;
            below_next = count;
            have_below_next = 1'b1;
        end else begin
            above_next = count;
            have_above_next = 1'b1;
        end

        // After the last step, band 0 is measured only when no trial was below the target
        measure_zero = step == 4'd1 && !neighbour && !have_below_next;
        finished = neighbour || (step == 4'd1 && have_below_next);

        // Take the band whose count lies nearest the target
        unreachable = 1'b0;
        if (!have_below_next) begin
            chosen = 4'd0;
            unreachable = above_next > FAR_HIGH;
        end else if (!have_above_next) begin
            chosen = kept_next;
            unreachable = below_next < FAR_LOW;
        end else if ({1'b0, below_next} + {1'b0, above_next} < {TARGET, 1'b0}) begin
            chosen = kept_next + 1'b1;
        end else begin
            chosen = kept_next;
        end
    end

    // Step the sequence
    always_comb begin
        state_next = state;
        timer_next = timer != '0 ? timer - 1'b1 : timer;
        trial_next = trial;
        step_next = step;
        result_next = result;
        neighbour_next = neighbour;
        cal_fail_next = cal_fail && !(ctrl_write || div_write);

        if (!enable) begin
            state_next = IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state_next = BIAS_WAIT;
                    timer_next = BIAS_LOAD;
                end
                BIAS_WAIT:
                    if (timer == '0) begin
                        state_next = PRESET;
                        timer_next = PRESET_LOAD;
                    end
                PRESET:
                    if (div_write) begin
                        timer_next = PRESET_LOAD;
                    end else if (timer == '0 && band_override) begin
                        state_next = TRACK;
                    end else if (timer == '0) begin
                        state_next = SEARCH;
                        timer_next = SETTLE_LOAD;
                        trial_next = 4'b1000;
                        step_next = 4'b1000;
                        neighbour_next = 1'b0;
                    end
                SEARCH:
                    if (div_write) begin
                        state_next = PRESET;
                        timer_next = PRESET_LOAD;
                    end else if (done && finished) begin
                        state_next = TRACK;
                        result_next = chosen;
                        cal_fail_next = cal_fail_next || unreachable;
                    end else if (done && measure_zero) begin
                        timer_next = SETTLE_LOAD;
                        trial_next = 4'd0;
                        neighbour_next = 1'b1;
                    end else if (done) begin
                        timer_next = SETTLE_LOAD;
                        trial_next = kept_next | (step >> 1);
                        step_next = step >> 1;
                    end
                TRACK:
                    if (div_write || recal) begin
                        state_next = PRESET;
                        timer_next = PRESET_LOAD;
                    end
                default: state_next = IDLE;
            endcase
        end
    end

    // Watch the closed loop
    always_comb begin
        good_next = good;
        locked_next = locked;
        if (state_next != TRACK || lose) begin
            good_next = 3'd0;
            locked_next = 1'b0;
        end else if (state == TRACK && done) begin
            if (within_lock && steady) begin
                if (good != 3'(LOCK_WINDOWS)) good_next = good + 1'b1;
                if (good >= 3'(LOCK_WINDOWS - 1)) locked_next = 1'b1;
            end else if (!locked) begin
                good_next = 3'd0;
            end
        end
    end

    // Hold the search registers and controls
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            trial <= 4'd0;
            step <= 4'd0;
            kept <= 4'd0;
            result <= 4'd0;
            below <= '0;
            above <= '0;
            have_below <= 1'b0;
            have_above <= 1'b0;
            neighbour <= 1'b0;
            good <= 3'd0;
            locked <= 1'b0;
            lost_lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            trial <= trial_next;
            step <= step_next;
            result <= result_next;
            neighbour <= neighbour_next;
            good <= good_next;
            locked <= locked_next;
            cal_fail <= cal_fail_next;
            if (lose) lost_lock <= 1'b1;
            else if (lost_clear) lost_lock <= 1'b0;

            // Start each search with no trial judged
            if (state != SEARCH) begin
                kept <= 4'd0;
                have_below <= 1'b0;
                have_above <= 1'b0;
            end else if (done) begin
                kept <= kept_next;
                below <= below_next;
                above <= above_next;
                have_below <= have_below_next;
                have_above <= have_above_next;
            end
        end

    // Register the outputs from the next state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band <= 4'd0;
            vc_preset <= 1'b1;
            cp_en <= 1'b0;
            ring_en <= 1'b0;
            dcc_en <= 1'b0;
            searching <= 1'b0;
            monitor_hold <= 1'b1;
        end else begin
            band <= state_next == SEARCH ? trial_next : band_override ? band_ovr : result_next;
            vc_preset <= state_next != TRACK;
            cp_en <= state_next == TRACK;
            ring_en <= state_next != IDLE;
            dcc_en <= state_next != IDLE;
            searching <= state_next == PRESET || state_next == SEARCH;
            monitor_hold <= !((state_next == SEARCH && timer_next == '0) || (state_next == TRACK && state == TRACK));
        end

endmodule
