// Start-up, calibration and lock sequencer

module roavel_sequencer #(
    parameter int COUNT_WIDTH = 12,
    parameter int BIAS_CYCLES = 64,
    parameter int SEARCH_WAIT_CYCLES = 2,
    parameter int SEARCH_COUNT_CYCLES = 16,
    parameter int GAIN_WAIT_CYCLES = 12,
    parameter int GAIN_COUNT_CYCLES = 64,
    parameter int SETTLE_CYCLES = 250,
    parameter int LOCK_COUNT_CYCLES = 16,
    parameter int LOCK_LIMIT = 2,
    parameter int CAL_CODE = 3,
    parameter int GAIN_K = 34
) (
    input  logic                   clk_ref,
    input  logic                   rst_n,

    input  logic [1:0]             rate,
    input  logic                   relock_enable,
    input  logic                   restart,
    input  logic                   band_override_enable,
    input  logic [3:0]             band_override,
    input  logic                   code_override_enable,
    input  logic [4:0]             code_override,

    output logic                   sample,
    input  logic                   sample_done,
    input  logic                   sample_valid,
    input  logic [COUNT_WIDTH-1:0] sample_value,

    output logic                   en,
    output logic                   hold,
    output logic                   fup,
    output logic                   fdn,
    output logic [3:0]             band,
    output logic [4:0]             icp,

    output logic [2:0]             state_code,
    output logic                   locked,
    output logic                   lol,
    output logic                   cal_fail,
    output logic [7:0]             search_count,
    output logic [COUNT_WIDTH-1:0] up_count,
    output logic [COUNT_WIDTH-1:0] down_count,
    output logic [7:0]             lock_difference
);

    typedef enum logic [2:0] {
        BIAS      = 3'd0,
        SEARCH    = 3'd1,
        GAIN_UP   = 3'd2,
        GAIN_DOWN = 3'd3,
        DIVIDE    = 3'd4,
        CLOSE     = 3'd5,
        LOCK      = 3'd6,
        FAIL      = 3'd7
    } state_t;

    localparam int TIMER_WIDTH = 12;
    localparam int DIFF_WIDTH = COUNT_WIDTH + 1;
    localparam int DIVIDE_WIDTH = COUNT_WIDTH + 7;
    localparam int SUM_WIDTH = DIFF_WIDTH + 1;

    localparam logic [TIMER_WIDTH-1:0] BIAS_END = TIMER_WIDTH'(BIAS_CYCLES);
    localparam logic [TIMER_WIDTH-1:0] SEARCH_START = TIMER_WIDTH'(SEARCH_WAIT_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] SEARCH_END =
        TIMER_WIDTH'(SEARCH_WAIT_CYCLES + SEARCH_COUNT_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] GAIN_START = TIMER_WIDTH'(GAIN_WAIT_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] GAIN_END =
        TIMER_WIDTH'(GAIN_WAIT_CYCLES + GAIN_COUNT_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_END = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] LOCK_END = TIMER_WIDTH'(LOCK_COUNT_CYCLES - 1);
    localparam logic signed [SUM_WIDTH-1:0] LIMIT = SUM_WIDTH'(LOCK_LIMIT);
    localparam logic signed [SUM_WIDTH-1:0] SATURATION = SUM_WIDTH'(127);
    localparam logic [4:0] CAL_CODE_VALUE = 5'(CAL_CODE);

    // State
    state_t                   state, state_next;
    logic [TIMER_WIDTH-1:0]   timer, timer_next;
    logic [2:0]               trial, trial_next;
    logic [3:0]               search_band, search_band_next;
    logic [COUNT_WIDTH-1:0]   start_value, start_value_next;
    logic                     start_valid, start_valid_next;
    logic                     end_pending, end_pending_next;
    logic [COUNT_WIDTH-1:0]   found_count, found_count_next;
    logic [7:0]               search_count_next;
    logic [COUNT_WIDTH-1:0]   up_count_next, down_count_next;
    logic [DIVIDE_WIDTH-1:0]  remainder, remainder_next;
    logic [DIVIDE_WIDTH-1:0]  divisor, divisor_next;
    logic [5:0]               quotient, quotient_next;
    logic [2:0]               step, step_next;
    logic [4:0]               code, code_next;
    logic                     have_base, have_base_next;
    logic                     previous_exact, previous_exact_next;
    logic signed [7:0]        accumulator, accumulator_next;
    logic                     locked_next, lol_next, cal_fail_next;

    // Targets of the selected rate
    logic [4:0]               divide_ratio;
    logic [COUNT_WIDTH-1:0]   window_target;
    logic [COUNT_WIDTH-1:0]   gain_target;
    logic [DIVIDE_WIDTH-1:0]  gain_numerator;

    always_comb begin
        case (rate)
            2'd0: divide_ratio = 5'd14;
            2'd2: divide_ratio = 5'd18;
            default: divide_ratio = 5'd16;
        endcase
    end

    assign window_target = COUNT_WIDTH'(divide_ratio) << 3;
    assign gain_target = COUNT_WIDTH'(divide_ratio) << 5;
    assign gain_numerator = DIVIDE_WIDTH'(2 * GAIN_K) * DIVIDE_WIDTH'(divide_ratio);

    // Window count from the two snapshots
    // A window with a timed-out snapshot counts zero.
    logic [COUNT_WIDTH-1:0]   window_count;
    logic                     measure_done;

    assign window_count = start_valid && sample_valid ? sample_value - start_value : '0;
    assign measure_done = sample_done && end_pending;

    // Band search decisions
    logic [3:0]               trial_mask;
    logic [3:0]               trial_found;
    logic                     search_last_trial;
    logic [COUNT_WIDTH-1:0]   distance_found;
    logic [COUNT_WIDTH-1:0]   distance_neighbour;
    logic                     search_finish;

    assign trial_mask = 4'b1000 >> trial;
    assign trial_found = window_count <= window_target ? search_band : search_band & ~trial_mask;
    assign search_last_trial = trial == 3'd3;
    assign distance_found = found_count > window_target
        ? found_count - window_target : window_target - found_count;
    assign distance_neighbour = window_count > window_target
        ? window_count - window_target : window_target - window_count;

    // Saturate counts for the 8-bit register
    logic [7:0]               window_count_byte;
    logic [7:0]               found_count_byte;

    assign window_count_byte = |window_count[COUNT_WIDTH-1:8] ? 8'd255 : window_count[7:0];
    assign found_count_byte = |found_count[COUNT_WIDTH-1:8] ? 8'd255 : found_count[7:0];

    // Gain check and division
    logic signed [DIFF_WIDTH-1:0] gain_difference;
    logic                         gain_unreachable;
    logic                         divide_fits;
    logic [5:0]                   quotient_bits;
    logic [4:0]                   code_rounded;

    assign gain_difference = $signed({1'b0, up_count}) - $signed({1'b0, window_count});
    assign gain_unreachable = band == 4'd15 && up_count < gain_target
        || band == 4'd0 && window_count > gain_target
        || gain_difference <= 0;
    assign divide_fits = remainder >= divisor;
    assign quotient_bits = {quotient[4:0], divide_fits};
    assign code_rounded = quotient_bits == 6'd0 ? 5'd1
        : quotient_bits > 6'd31 ? 5'd31 : quotient_bits[4:0];

    // Lock window accumulation
    logic signed [DIFF_WIDTH-1:0] window_error;
    logic signed [SUM_WIDTH-1:0]  window_sum;
    logic signed [7:0]            window_sum_saturated;
    logic                         window_beyond;
    logic                         window_exact;

    assign window_error = $signed({1'b0, window_count}) - $signed({1'b0, window_target});
    assign window_sum = SUM_WIDTH'(accumulator) + SUM_WIDTH'(window_error);
    assign window_sum_saturated = window_sum > SATURATION ? 8'sd127
        : window_sum < -SATURATION ? -8'sd127 : 8'(window_sum);
    assign window_beyond = window_sum > LIMIT || window_sum < -LIMIT;
    assign window_exact = window_error == 0;

    // Next state
    always_comb begin
        state_next = state;
        timer_next = timer + 1'b1;
        trial_next = trial;
        search_band_next = search_band;
        start_value_next = start_value;
        start_valid_next = start_valid;
        end_pending_next = end_pending;
        found_count_next = found_count;
        search_count_next = search_count;
        up_count_next = up_count;
        down_count_next = down_count;
        remainder_next = remainder;
        divisor_next = divisor;
        quotient_next = quotient;
        step_next = step;
        code_next = code;
        have_base_next = have_base;
        previous_exact_next = previous_exact;
        accumulator_next = accumulator;
        locked_next = locked;
        lol_next = lol;
        cal_fail_next = cal_fail;
        sample = 1'b0;
        search_finish = 1'b0;

        // Record the snapshot that opens a window
        if (sample_done && !end_pending) begin
            start_value_next = sample_value;
            start_valid_next = sample_valid;
        end

        case (state)
            BIAS: begin
                search_band_next = 4'b1000;
                trial_next = 3'd0;
                end_pending_next = 1'b0;
                if (timer == BIAS_END) begin
                    timer_next = '0;
                    if (!band_override_enable) begin
                        state_next = SEARCH;
                    end else if (!code_override_enable) begin
                        state_next = GAIN_UP;
                    end else begin
                        state_next = CLOSE;
                    end
                end
            end

            SEARCH: begin
                sample = timer == SEARCH_START || timer == SEARCH_END;
                if (timer == SEARCH_END) begin
                    end_pending_next = 1'b1;
                end
                if (measure_done) begin
                    end_pending_next = 1'b0;
                    timer_next = '0;
                    search_count_next = window_count_byte;
                    trial_next = trial + 1'b1;
                    if (trial < 3'd4) begin
                        search_band_next = search_last_trial
                            ? trial_found : trial_found | (trial_mask >> 1);
                    end else if (trial == 3'd4) begin
                        found_count_next = window_count;
                        if (search_band == 4'd15) begin
                            search_finish = 1'b1;
                        end else begin
                            search_band_next = search_band + 1'b1;
                        end
                    end else begin
                        if (distance_found <= distance_neighbour) begin
                            search_band_next = search_band - 1'b1;
                            search_count_next = found_count_byte;
                        end
                        search_finish = 1'b1;
                    end
                end
                if (search_finish && code_override_enable) begin
                    state_next = CLOSE;
                end else if (search_finish) begin
                    state_next = GAIN_UP;
                end
            end

            GAIN_UP: begin
                sample = timer == GAIN_START || timer == GAIN_END;
                if (timer == GAIN_END) begin
                    end_pending_next = 1'b1;
                end
                if (measure_done) begin
                    end_pending_next = 1'b0;
                    timer_next = '0;
                    up_count_next = window_count;
                    state_next = GAIN_DOWN;
                end
            end

            GAIN_DOWN: begin
                sample = timer == GAIN_START || timer == GAIN_END;
                if (timer == GAIN_END) begin
                    end_pending_next = 1'b1;
                end
                if (measure_done) begin
                    end_pending_next = 1'b0;
                    timer_next = '0;
                    down_count_next = window_count;
                    if (gain_unreachable) begin
                        cal_fail_next = 1'b1;
                        state_next = FAIL;
                    end else begin
                        remainder_next = gain_numerator + DIVIDE_WIDTH'(gain_difference);
                        divisor_next = DIVIDE_WIDTH'(gain_difference) << 6;
                        quotient_next = '0;
                        step_next = 3'd5;
                        state_next = DIVIDE;
                    end
                end
            end

            // Round GAIN_K * N / D by restoring division of (2 GAIN_K N + D) by 2 D
            DIVIDE: begin
                if (divide_fits) begin
                    remainder_next = remainder - divisor;
                end
                quotient_next = quotient_bits;
                divisor_next = divisor >> 1;
                step_next = step - 1'b1;
                if (step == 3'd0) begin
                    code_next = code_rounded;
                    timer_next = '0;
                    state_next = CLOSE;
                end
            end

            CLOSE: begin
                if (timer == SETTLE_END) begin
                    sample = 1'b1;
                    timer_next = '0;
                    have_base_next = 1'b0;
                    previous_exact_next = 1'b0;
                    accumulator_next = '0;
                    state_next = LOCK;
                end
            end

            // Count gapless windows, each opened by the snapshot that closed the one before
            LOCK: begin
                sample = timer == LOCK_END;
                if (timer == LOCK_END) begin
                    timer_next = '0;
                end
                if (sample_done) begin
                    have_base_next = 1'b1;
                    if (have_base) begin
                        accumulator_next = window_sum_saturated;
                        previous_exact_next = window_exact;
                        if (window_beyond) begin
                            lol_next = 1'b1;
                            locked_next = 1'b0;
                        end else if (window_exact && previous_exact && !lol) begin
                            locked_next = 1'b1;
                        end
                    end
                end
                if (lol && relock_enable) begin
                    timer_next = '0;
                    lol_next = 1'b0;
                    locked_next = 1'b0;
                    state_next = BIAS;
                end
            end

            FAIL: begin
                timer_next = timer;
            end
        endcase

        // Restart from the bias step
        if (restart) begin
            state_next = BIAS;
            timer_next = '0;
            lol_next = 1'b0;
            locked_next = 1'b0;
            cal_fail_next = 1'b0;
        end
    end

    // Output values for the next state
    logic       hold_next;
    logic [3:0] band_next;
    logic [4:0] icp_next;

    assign hold_next = !(state_next == CLOSE || state_next == LOCK);
    assign band_next = band_override_enable ? band_override : search_band_next;
    assign icp_next = code_override_enable ? code_override
        : state_next == CLOSE || state_next == LOCK ? code_next : CAL_CODE_VALUE;

    // Register state and outputs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            trial <= '0;
            search_band <= 4'b1000;
            start_value <= '0;
            start_valid <= 1'b0;
            end_pending <= 1'b0;
            found_count <= '0;
            search_count <= '0;
            up_count <= '0;
            down_count <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            step <= '0;
            code <= CAL_CODE_VALUE;
            have_base <= 1'b0;
            previous_exact <= 1'b0;
            accumulator <= '0;
            locked <= 1'b0;
            lol <= 1'b0;
            cal_fail <= 1'b0;
            en <= 1'b0;
            hold <= 1'b1;
            fup <= 1'b0;
            fdn <= 1'b0;
            band <= 4'b1000;
            icp <= CAL_CODE_VALUE;
        end else begin
            state <= state_next;
            timer <= timer_next;
            trial <= trial_next;
            search_band <= search_band_next;
            start_value <= start_value_next;
            start_valid <= start_valid_next;
            end_pending <= end_pending_next;
            found_count <= found_count_next;
            search_count <= search_count_next;
            up_count <= up_count_next;
            down_count <= down_count_next;
            remainder <= remainder_next;
            divisor <= divisor_next;
            quotient <= quotient_next;
            step <= step_next;
            code <= code_next;
            have_base <= have_base_next;
            previous_exact <= previous_exact_next;
            accumulator <= accumulator_next;
            locked <= locked_next;
            lol <= lol_next;
            cal_fail <= cal_fail_next;
            en <= 1'b1;
            hold <= hold_next;
            fup <= state_next == GAIN_UP;
            fdn <= state_next == GAIN_DOWN;
            band <= band_next;
            icp <= icp_next;
        end
    end

    assign state_code = state;
    assign lock_difference = accumulator;

endmodule
