`timescale 1ns/1ps

module sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [4:0]  ratio,
    input  logic [7:0]  test_charge,
    input  logic [9:0]  limit1,
    input  logic [9:0]  limit2,
    input  logic [9:0]  limit3,
    input  logic        band_override,
    input  logic [6:0]  override_band,
    input  logic        gain_override,
    input  logic [1:0]  override_gain,
    input  logic [9:0]  position,
    input  logic        bad,
    input  logic        above,
    input  logic        below,
    input  logic        lock_wake_tdc,
    input  logic        lock_wake_cnt,
    input  logic        lock_lost,
    input  logic        track_compare,
    input  logic        track_rearm,
    input  logic        track_step_up,
    input  logic        track_step_dn,
    input  logic [5:0]  track_size,
    output logic [6:0]  band,
    output logic [1:0]  gain,
    output logic        preset,
    output logic        steer_up,
    output logic        steer_dn,
    output logic        step_up,
    output logic        step_dn,
    output logic [5:0]  step_size,
    output logic        pump_en,
    output logic        tdc_en,
    output logic        cnt_en,
    output logic        compare,
    output logic        rearm,
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [3:0]  fail_state,
    output logic [6:0]  band_code,
    output logic [4:0]  ratio_used,
    output logic [15:0] chord_low,
    output logic [15:0] chord_high,
    output logic [5:0]  size_low,
    output logic [5:0]  size_high
);

    localparam int SPAN = 1016;

    localparam logic [3:0] R0 = 4'd0, R127 = 4'd1, DIVIDE = 4'd2, COARSE = 4'd3, COARSE_STEER = 4'd4,
                           GAIN = 4'd5, FINE = 4'd6, FINE_STEER = 4'd7, PRESET = 4'd8, LOCK = 4'd9,
                           FAIL = 4'd10, RESTART = 4'd11;

    // reference cycles that a phase waiting on counts may take from its entry; R0 and R127 take four with clean
    // snapshots, a window-limit band step about 60, the fine gain up to 1164 at the largest test charge, and the
    // slowest fine FLL of the loop model about 700
    localparam int FINDER_BOUND = 16, COARSE_BOUND = 1024, GAIN_BOUND = 2048, FINE_BOUND = 2048;

    localparam logic [3:0] SEARCH_LOW = 4'd0, COUNT_N1 = 4'd1, CHARGE_UP = 4'd2, COUNT_N2 = 4'd3,
                           SEARCH_HIGH = 4'd4, COUNT_N3 = 4'd5, CHARGE_DN = 4'd6, COUNT_N4 = 4'd7;

    // arithmetic that runs beside the loop steps, one multiplier and the divider shared
    localparam logic [3:0] WORK_IDLE = 4'd0, WORK_SPAN = 4'd1, WORK_SPREAD = 4'd2, WORK_STEP = 4'd3,
                           WORK_WAIT = 4'd4, WORK_CHORDS = 4'd5, WORK_LIMIT = 4'd6, WORK_SQUARE = 4'd7,
                           WORK_SIZE_LOW = 4'd8, WORK_SIZE_HIGH = 4'd9, WORK_DONE = 4'd10;

    // registers and their next values
    logic [3:0]  state_n;
    logic [7:0]  timer, timer_n;
    logic [10:0] elapsed, elapsed_n, last;
    logic        entry, waiting;
    logic [3:0]  fail_state_n;
    logic [4:0]  m, m_n;
    logic [9:0]  anchor, anchor_n;
    logic [9:0]  d0, d0_n, d127, d127_n;
    logic [6:0]  band_code_n;
    logic [1:0]  gain_code, gain_code_n;
    logic [4:0]  length, length_n;
    logic        slow, slow_n, first, first_n;
    logic        chords_done, chords_done_n;
    logic [3:0]  gain_step, gain_step_n;
    logic [13:0] reference_count, reference_count_n;
    logic [15:0] chord_low_n, chord_high_n;
    logic [31:0] product, product_n;
    logic [14:0] limit_product, limit_product_n;
    logic [8:0]  band_step, band_step_n;
    logic [5:0]  size_low_n, size_high_n;
    logic [3:0]  work, work_n;
    logic        launch, launch_n;
    logic [1:0]  limit_index, limit_index_n;
    logic        window_above, window_above_n, window_below, window_below_n;
    logic [1:0]  pulse;
    logic        preset_n, steer_up_n, steer_dn_n, step_up_n, step_dn_n, pump_en_n;
    logic        tdc_en_n, cnt_en_n, compare_n, rearm_n, cal_fail_n;
    logic [5:0]  step_size_n;

    // counter, multiplier and divider
    logic        count_start, count_done;
    logic [3:0]  segments;
    logic [13:0] count_total;
    logic        divide_start, divide_last, divide_done, divide_overflow;
    logic [34:0] dividend;
    logic [26:0] divisor;
    logic [8:0]  quotient, quotient_next;
    logic        multiply_start, multiply_done;
    logic [19:0] factor_a;
    logic [15:0] factor_b;
    logic [35:0] factor_product;
    logic [5:0]  size_code;

    // band arithmetic
    logic [9:0]  target_eighths, d127_now;
    logic signed [11:0] excess;
    logic [10:0] spread;
    logic [19:0] span_product;
    logic signed [30:0] band_dividend, lever;
    logic [20:0] band_divisor;
    logic [26:0] step_divisor;
    logic [15:0] chord;
    logic signed [9:0] code;

    // frequency error
    logic [10:0] advance;
    logic signed [14:0] error, tolerance;
    logic        settled, fast_limit, slow_limit;

    // gain choice
    logic [9:0]  limit;

    frequency_count counter (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(count_start),
        .segments(segments),
        .position(position),
        .bad(bad),
        .busy(),
        .done(count_done),
        .total(count_total)
    );

    multiplier #(.A(20), .B(16), .STEP(2)) product_unit (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(multiply_start),
        .a(factor_a),
        .b(factor_b),
        .busy(),
        .done(multiply_done),
        .product(factor_product)
    );

    divider #(.DIVIDEND(35), .DIVISOR(27), .QUOTIENT(9), .STEP(5)) division (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(divide_start),
        .dividend(dividend),
        .divisor(divisor),
        .busy(),
        .last(divide_last),
        .done(divide_done),
        .quotient(quotient),
        .quotient_next(quotient_next),
        .overflow(divide_overflow)
    );

    // band = round(127 * D127 * (D0 - 24M) / (24M * (D0 - D127))), offset by 4 codes so the dividend stays positive
    always_comb begin
        // the divide starts on the edge that ends the band-127 count, from that count before it is stored
        d127_now = state == R127 ? advance[9:0] : d127;
        target_eighths = 10'(m) * 10'd24;
        excess = 12'(d0) - 12'(target_eighths);
        spread = 11'(d0) - 11'(d127_now);
        span_product = 20'(target_eighths) * 20'(spread);
        lever = 31'(signed'({1'b0, d127_now}) * excess);
        band_dividend = (lever <<< 8) - (lever <<< 1) + 31'({span_product, 3'd0}) + 31'(span_product);
        band_divisor = {span_product, 1'b0};

        // the band is loaded on the divide's last edge, from the quotient it is about to store
        code = 10'(quotient_next) - 10'sd4;

        // relative band step at the target in quarters of an eighth of a 32-period count, from the
        // products span * M (held in product) and D0 * D127 (still on the multiplier)
        step_divisor = 27'({factor_product[19:0], 7'd0}) - 27'(factor_product[19:0]);

        // step size round(32 * band_step / chord) in 1/32 of a test charge, band_step in quarter eighths;
        // the step divide truncates, so the band step is taken at the middle of its quarter to avoid a bias
        chord = work == WORK_SIZE_HIGH ? chord_high : chord_low;
        size_code = quotient == 9'd0 ? 6'd1 : divide_overflow || quotient > 9'd63 ? 6'd63 : 6'(quotient);

        if (state == R127 || state == DIVIDE) begin
            dividend = 35'(band_dividend);
            divisor = 27'(band_divisor);
        end else if (work == WORK_STEP) begin
            dividend = {product[24:0], 10'd0};
            divisor = step_divisor;
        end else begin
            dividend = 35'({band_step, 4'd8}) + 35'(chord);
            divisor = 27'({chord, 1'b0});
        end
    end

    // frequency error of the last count, four periods in the coarse loop and 32 in the fine loop
    always_comb begin
        advance = {1'b0, position} - {1'b0, anchor};
        if (position < anchor)
            advance = advance + 11'(SPAN);

        if (state == COARSE) begin
            error = 15'(count_total) - 15'({m, 5'd0});
            tolerance = 15'sd1;
        end else begin
            error = 15'(count_total) - 15'({m, 8'd0});
            tolerance = 15'((6'(m) + 6'd4) >> 3);
        end
        settled = error <= tolerance && error >= -tolerance;
        slow_limit = error < 0 && window_above;
        fast_limit = error > 0 && window_below;
    end

    // multiplier operands; the gain choice compares 4096 * chord_low * chord_high against (t * M)^2
    always_comb begin
        case (limit_index)
            2'd1:    limit = limit1;
            2'd2:    limit = limit2;
            default: limit = limit3;
        endcase
        case (work)
            WORK_SPAN: begin
                factor_a = span_product;
                factor_b = 16'(m);
            end
            WORK_SPREAD: begin
                factor_a = 20'(d0);
                factor_b = 16'(d127);
            end
            WORK_CHORDS: begin
                factor_a = 20'(chord_low);
                factor_b = chord_high;
            end
            WORK_LIMIT: begin
                factor_a = 20'(limit);
                factor_b = 16'(m);
            end
            default: begin
                factor_a = 20'(limit_product);
                factor_b = 16'(limit_product);
            end
        endcase
    end

    always_comb begin
        state_n = state;
        entry = 1'b0;
        timer_n = timer == 8'hff ? timer : timer + 8'd1;
        m_n = m;
        anchor_n = anchor;
        d0_n = d0;
        d127_n = d127;
        band_code_n = band_code;
        gain_code_n = gain_code;
        length_n = length;
        slow_n = slow;
        first_n = first;
        chords_done_n = chords_done;
        gain_step_n = gain_step;
        reference_count_n = reference_count;
        chord_low_n = chord_low;
        chord_high_n = chord_high;
        product_n = product;
        limit_product_n = limit_product;
        band_step_n = band_step;
        size_low_n = size_low;
        size_high_n = size_high;
        work_n = work;
        launch_n = 1'b0;
        limit_index_n = limit_index;
        window_above_n = compare ? above : window_above;
        window_below_n = compare ? below : window_below;

        preset_n = preset;
        steer_up_n = 1'b0;
        steer_dn_n = 1'b0;
        step_up_n = 1'b0;
        step_dn_n = 1'b0;
        step_size_n = step_size;
        pump_en_n = 1'b0;
        tdc_en_n = 1'b1;
        cnt_en_n = 1'b1;
        compare_n = 1'b0;
        rearm_n = 1'b0;
        cal_fail_n = cal_fail;

        count_start = 1'b0;
        segments = state == COARSE ? 4'd1 : 4'd8;
        divide_start = 1'b0;
        multiply_start = 1'b0;

        // band step, gain code and step sizes
        case (work)
            WORK_SPAN, WORK_SPREAD, WORK_CHORDS, WORK_LIMIT, WORK_SQUARE:
                multiply_start = launch;
            WORK_STEP, WORK_SIZE_LOW, WORK_SIZE_HIGH:
                divide_start = launch;
            default: ;
        endcase
        case (work)
            WORK_SPAN, WORK_CHORDS: begin
                if (multiply_done) begin
                    product_n = factor_product[31:0];
                    work_n = work + 4'd1;
                    launch_n = 1'b1;
                    limit_index_n = 2'd1;
                end
            end
            WORK_SPREAD: begin
                if (multiply_done) begin
                    work_n = WORK_STEP;
                    launch_n = 1'b1;
                end
            end
            WORK_STEP: begin
                if (divide_done) begin
                    band_step_n = divide_overflow ? 9'h1ff : quotient;
                    work_n = WORK_WAIT;
                end
            end
            WORK_WAIT: begin
                if (chords_done) begin
                    work_n = WORK_CHORDS;
                    launch_n = 1'b1;
                end
            end
            WORK_LIMIT: begin
                if (multiply_done) begin
                    limit_product_n = factor_product[14:0];
                    work_n = WORK_SQUARE;
                    launch_n = 1'b1;
                end
            end
            WORK_SQUARE: begin
                if (multiply_done) begin
                    launch_n = 1'b1;
                    if ({product, 12'd0} < 44'(factor_product)) begin
                        gain_code_n = 2'(3'd4 - 3'(limit_index));
                        work_n = WORK_SIZE_LOW;
                    end else if (limit_index == 2'd3) begin
                        gain_code_n = 2'd0;
                        work_n = WORK_SIZE_LOW;
                    end else begin
                        limit_index_n = limit_index + 2'd1;
                        work_n = WORK_LIMIT;
                    end
                end
            end
            WORK_SIZE_LOW, WORK_SIZE_HIGH: begin
                if (divide_done) begin
                    if (work == WORK_SIZE_LOW) begin
                        size_low_n = size_code;
                        launch_n = 1'b1;
                    end else begin
                        size_high_n = size_code;
                    end
                    work_n = work + 4'd1;
                end
            end
            default: ;
        endcase

        case (state)
            // D0 and D127 over three periods each
            R0, R127: begin
                if (state == R0)
                    m_n = ratio;
                if (timer == 8'd0) begin
                    anchor_n = position;
                    if (bad)
                        timer_n = 8'd0;
                end else if (timer == 8'd3) begin
                    timer_n = 8'd0;
                    if (!bad) begin
                        if (state == R0) begin
                            d0_n = advance[9:0];
                            band_code_n = 7'd127;
                            state_n = R127;
                            entry = 1'b1;
                        end else if (d0 <= d127_now || band_dividend < 0) begin
                            d127_n = d127_now;
                            cal_fail_n = 1'b1;
                            state_n = FAIL;
                        end else begin
                            d127_n = d127_now;
                            divide_start = 1'b1;
                            state_n = DIVIDE;
                        end
                    end
                end
            end

            DIVIDE: begin
                if (divide_last) begin
                    if (divide_overflow || code < -10'sd3 || code > 10'sd130) begin
                        cal_fail_n = 1'b1;
                        state_n = FAIL;
                    end else begin
                        band_code_n = code < 0 ? 7'd0 : code > 10'sd127 ? 7'd127 : 7'(code);
                        preset_n = 1'b0;
                        state_n = COARSE;
                        entry = 1'b1;
                        timer_n = 8'd0;
                        length_n = 5'd16;
                        first_n = 1'b1;
                        window_above_n = 1'b0;
                        window_below_n = 1'b0;
                        work_n = WORK_SPAN;
                        launch_n = 1'b1;
                    end
                end
            end

            COARSE, FINE: begin
                compare_n = pulse == 2'd3;
                count_start = timer == 8'd1;
                if (count_done) begin
                    timer_n = 8'd0;
                    if (settled) begin
                        if (state == FINE && work != WORK_DONE) begin
                            // gain code or step sizes not ready yet: count again
                            state_n = FINE;
                        end else if (state == FINE) begin
                            state_n = LOCK;
                            pump_en_n = 1'b1;
                            tdc_en_n = 1'b0;
                            cnt_en_n = 1'b0;
                            compare_n = 1'b0;
                        end else if (chords_done) begin
                            state_n = FINE;
                            length_n = 5'd4;
                            first_n = 1'b1;
                        end else begin
                            state_n = GAIN;
                            entry = 1'b1;
                            gain_step_n = SEARCH_LOW;
                            rearm_n = 1'b1;
                            compare_n = 1'b0;
                        end
                    end else if (slow_limit || fast_limit) begin
                        // window limit: one band toward the target, then the coarse loop again
                        if ((slow_limit && band_code == 7'd0) || (fast_limit && band_code == 7'd127)) begin
                            cal_fail_n = 1'b1;
                            preset_n = 1'b1;
                            state_n = FAIL;
                        end else begin
                            band_code_n = slow_limit ? band_code - 7'd1 : band_code + 7'd1;
                            preset_n = 1'b1;
                            state_n = PRESET;
                        end
                        compare_n = 1'b0;
                    end else begin
                        slow_n = error < 0;
                        first_n = 1'b0;
                        if (!first && slow_n != slow && length != 5'd1)
                            length_n = length >> 1;
                        steer_up_n = slow_n;
                        steer_dn_n = !slow_n;
                        state_n = state == COARSE ? COARSE_STEER : FINE_STEER;
                        timer_n = 8'd1;
                    end
                end
            end

            COARSE_STEER, FINE_STEER: begin
                compare_n = pulse == 2'd3;
                if (timer >= 8'(length)) begin
                    state_n = state == COARSE_STEER ? COARSE : FINE;
                    timer_n = 8'd0;
                end else begin
                    steer_up_n = steer_up;
                    steer_dn_n = steer_dn;
                end
            end

            // fine gain from a test charge near 30% and near 70% of the supply
            GAIN: begin
                rearm_n = 1'b1;
                case (gain_step)
                    SEARCH_LOW, SEARCH_HIGH: begin
                        compare_n = timer[0];
                        if (timer == 8'hff || (timer >= 8'd2 && compare && (gain_step == SEARCH_LOW ? below : above))) begin
                            gain_step_n = gain_step + 4'd1;
                            timer_n = 8'd0;
                            compare_n = 1'b0;
                        end else begin
                            steer_dn_n = gain_step == SEARCH_LOW;
                            steer_up_n = gain_step == SEARCH_HIGH;
                        end
                    end
                    CHARGE_UP, CHARGE_DN: begin
                        if (timer >= test_charge) begin
                            gain_step_n = gain_step + 4'd1;
                            timer_n = 8'd0;
                        end else begin
                            steer_up_n = gain_step == CHARGE_UP;
                            steer_dn_n = gain_step == CHARGE_DN;
                        end
                    end
                    COUNT_N1, COUNT_N2, COUNT_N3, COUNT_N4: begin
                        count_start = timer == 8'd1;
                        if (count_done) begin
                            case (gain_step)
                                COUNT_N2: chord_low_n = count_total > reference_count ? 16'(count_total - reference_count) : 16'd0;
                                COUNT_N4: chord_high_n = reference_count > count_total ? 16'(reference_count - count_total) : 16'd0;
                                default:  reference_count_n = count_total;
                            endcase
                            gain_step_n = gain_step + 4'd1;
                            timer_n = 8'd0;

                            // the gain code follows from the chords while the fine loop runs
                            if (gain_step == COUNT_N4) begin
                                rearm_n = 1'b0;
                                chords_done_n = 1'b1;
                                state_n = FINE;
                                entry = 1'b1;
                                length_n = 5'd4;
                                first_n = 1'b1;
                                window_above_n = 1'b0;
                                window_below_n = 1'b0;
                            end
                        end
                    end
                    default: ;
                endcase
            end

            PRESET: begin
                if (timer == 8'd7) begin
                    preset_n = 1'b0;
                    state_n = COARSE;
                    timer_n = 8'd0;
                    length_n = 5'd16;
                    first_n = 1'b1;
                    window_above_n = 1'b0;
                    window_below_n = 1'b0;
                end
            end

            LOCK: begin
                pump_en_n = 1'b1;
                tdc_en_n = lock_wake_tdc;
                cnt_en_n = lock_wake_cnt;
                compare_n = track_compare;
                rearm_n = track_rearm;
                if (lock_lost) begin
                    // two failed checks: pump off and the fine loop again from this band
                    pump_en_n = 1'b0;
                    tdc_en_n = 1'b1;
                    cnt_en_n = 1'b1;
                    compare_n = 1'b0;
                    rearm_n = 1'b0;
                    state_n = FINE;
                    entry = 1'b1;
                    timer_n = 8'd0;
                    length_n = 5'd4;
                    first_n = 1'b1;
                    window_above_n = 1'b0;
                    window_below_n = 1'b0;
                end else if (track_step_up || track_step_dn) begin
                    band_code_n = track_step_up ? band_code + 7'd1 : band_code - 7'd1;
                    step_up_n = track_step_up;
                    step_dn_n = track_step_dn;
                    step_size_n = track_size;
                end
            end

            FAIL: begin
                preset_n = 1'b1;
            end

            default: begin
                if (timer == 8'd7) begin
                    state_n = R0;
                    entry = 1'b1;
                    timer_n = 8'd0;
                end
            end
        endcase

        // a phase still waiting after its bound fails as an unreachable ratio does; coarse passes after the fine
        // gain are window-limit steps of the fine FLL and count toward its bound
        case (state)
            R0, R127:         last = 11'(FINDER_BOUND - 1);
            GAIN:             last = 11'(GAIN_BOUND - 1);
            FINE, FINE_STEER: last = 11'(FINE_BOUND - 1);
            default:          last = chords_done ? 11'(FINE_BOUND - 1) : 11'(COARSE_BOUND - 1);
        endcase
        case (state_n)
            R0, R127, COARSE, COARSE_STEER, PRESET, GAIN, FINE, FINE_STEER: waiting = !entry;
            default: waiting = 1'b0;
        endcase
        elapsed_n = entry ? 11'd0 : elapsed + 11'd1;
        if (waiting && elapsed == last) begin
            state_n = FAIL;
            band_code_n = band_code;
            cal_fail_n = 1'b1;
            preset_n = 1'b1;
            steer_up_n = 1'b0;
            steer_dn_n = 1'b0;
            compare_n = 1'b0;
            rearm_n = 1'b0;
        end
        fail_state_n = cal_fail_n && !cal_fail ? state : fail_state;

        if (restart) begin
            state_n = RESTART;
            timer_n = 8'd0;
            band_code_n = 7'd0;
            gain_code_n = 2'd0;
            chords_done_n = 1'b0;
            chord_low_n = 16'd0;
            chord_high_n = 16'd0;
            preset_n = 1'b1;
            steer_up_n = 1'b0;
            steer_dn_n = 1'b0;
            step_up_n = 1'b0;
            step_dn_n = 1'b0;
            step_size_n = 6'd0;
            pump_en_n = 1'b0;
            tdc_en_n = 1'b1;
            cnt_en_n = 1'b1;
            compare_n = 1'b0;
            rearm_n = 1'b0;
            cal_fail_n = 1'b0;
            fail_state_n = 4'd0;
            count_start = 1'b0;
            divide_start = 1'b0;
            multiply_start = 1'b0;
            work_n = WORK_IDLE;
            launch_n = 1'b0;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= R0;
            timer <= '0;
            elapsed <= '0;
            fail_state <= '0;
            m <= '0;
            anchor <= '0;
            d0 <= '0;
            d127 <= '0;
            band_code <= '0;
            gain_code <= '0;
            length <= 5'd16;
            slow <= 1'b0;
            first <= 1'b1;
            chords_done <= 1'b0;
            gain_step <= '0;
            reference_count <= '0;
            chord_low <= '0;
            chord_high <= '0;
            product <= '0;
            limit_product <= '0;
            band_step <= '0;
            size_low <= '0;
            size_high <= '0;
            work <= WORK_IDLE;
            launch <= 1'b0;
            limit_index <= 2'd1;
            window_above <= 1'b0;
            window_below <= 1'b0;
            pulse <= '0;
            band <= '0;
            gain <= '0;
            preset <= 1'b1;
            steer_up <= 1'b0;
            steer_dn <= 1'b0;
            step_up <= 1'b0;
            step_dn <= 1'b0;
            step_size <= '0;
            pump_en <= 1'b0;
            tdc_en <= 1'b1;
            cnt_en <= 1'b1;
            compare <= 1'b0;
            rearm <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_n;
            timer <= timer_n;
            elapsed <= elapsed_n;
            fail_state <= fail_state_n;
            m <= m_n;
            anchor <= anchor_n;
            d0 <= d0_n;
            d127 <= d127_n;
            band_code <= band_code_n;
            gain_code <= gain_code_n;
            length <= length_n;
            slow <= slow_n;
            first <= first_n;
            chords_done <= chords_done_n;
            gain_step <= gain_step_n;
            reference_count <= reference_count_n;
            chord_low <= chord_low_n;
            chord_high <= chord_high_n;
            product <= product_n;
            limit_product <= limit_product_n;
            band_step <= band_step_n;
            size_low <= size_low_n;
            size_high <= size_high_n;
            work <= work_n;
            launch <= launch_n;
            limit_index <= limit_index_n;
            window_above <= window_above_n;
            window_below <= window_below_n;
            pulse <= pulse + 2'd1;
            band <= band_override ? override_band : band_code_n;
            gain <= gain_override ? override_gain : gain_code_n;
            preset <= preset_n;
            steer_up <= steer_up_n;
            steer_dn <= steer_dn_n;
            step_up <= step_up_n;
            step_dn <= step_dn_n;
            step_size <= step_size_n;
            pump_en <= pump_en_n;
            tdc_en <= tdc_en_n;
            cnt_en <= cnt_en_n;
            compare <= compare_n;
            rearm <= rearm_n;
            cal_fail <= cal_fail_n;
        end

    assign ratio_used = m;

endmodule
