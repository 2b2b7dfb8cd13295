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
    input  logic [6:0]  track_size,
    output logic [6:0]  band,
    output logic [1:0]  gain,
    output logic        preset,
    output logic        steer_up,
    output logic        steer_dn,
    output logic        step_up,
    output logic        step_dn,
    output logic [6:0]  step_size,
    output logic        pump_en,
    output logic        tdc_en,
    output logic        cnt_en,
    output logic        compare,
    output logic        rearm,
    output logic        trip_low,
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [3:0]  fail_state,
    output logic [6:0]  band_code,
    output logic [4:0]  ratio_used,
    output logic [15:0] chord_low,
    output logic [15:0] chord_high,
    output logic [9:0]  span,
    output logic [6:0]  size_low,
    output logic [6:0]  size_high,
    output logic        sized
);

    localparam int POSITIONS = 1016;

    localparam logic [3:0] R0 = 4'd0, R127 = 4'd1, DIVIDE = 4'd2, COARSE = 4'd3, COARSE_STEER = 4'd4,
                           GAIN = 4'd5, FINE = 4'd6, FINE_STEER = 4'd7, PRESET = 4'd8, LOCK = 4'd9,
                           FAIL = 4'd10, RESTART = 4'd11;

    // reference cycles that a phase waiting on counts may take from its entry; R0 and R127 take four with clean
    // snapshots, a window-limit band step about 60, the fine gain up to about 1200 at the largest test charge,
    // and the fine FLL about 150 with its window-limit band steps
    localparam int FINDER_BOUND = 16, COARSE_BOUND = 1024, GAIN_BOUND = 2048, FINE_BOUND = 2048;

    // largest D0, 120 ring cycles over three periods against 115 for the fastest ring; a counter stuck in a state of
    // its sequence while the phase slips back reads 1009 to 1015
    localparam logic [9:0] D0_LIMIT = 10'd960;

    // fine gain: the trips at 30 and 70% with a chord at each, then at each window edge a trial drift step of the
    // chord's size and a second one of the size that the first gives
    localparam logic [4:0] SEEK_LOW = 5'd0, COUNT_LOW = 5'd1, CHARGE_UP = 5'd2, CHORD_LOW = 5'd3,
                           SEEK_HIGH = 5'd4, COUNT_HIGH = 5'd5, CHARGE_DN = 5'd6, CHORD_HIGH = 5'd7,
                           SEEK_TOP = 5'd8, COUNT_TOP = 5'd9, TRIAL_DN = 5'd10, MOVE_DN = 5'd11,
                           RETRIAL_DN = 5'd12, SEEK_BOTTOM = 5'd13, COUNT_BOTTOM = 5'd14, TRIAL_UP = 5'd15,
                           MOVE_UP = 5'd16, RETRIAL_UP = 5'd17;

    // the reference and second trial counts run over 60 periods, since a trial's count change is about one band
    // step; the first trial needs less and runs over 32 against the reference's first 32

    // a count starts this many cycles after the last steering or drift step, over 5 R C2
    localparam logic [7:0] SETTLE = 8'd6;

    // first move of a trip search in drift-step codes
    localparam logic [6:0] SEEK_START = 7'd32;

    // arithmetic that runs beside the loop steps on the shared multiplier and divider
    localparam logic [3:0] WORK_IDLE = 4'd0, WORK_SPAN = 4'd1, WORK_SPREAD = 4'd2, WORK_STEP = 4'd3,
                           WORK_WAIT = 4'd4, WORK_SIZE_LOW = 4'd8, WORK_SIZE_HIGH = 4'd9, WORK_DONE = 4'd10,
                           WORK_TRIAL = 4'd11;

    // registers and their next values
    logic [3:0]  state_n;
    logic [7:0]  timer, timer_n;
    logic [10:0] elapsed, elapsed_n, last;
    logic        entry, waiting, window_step;
    logic [3:0]  fail_state_n;
    logic [4:0]  m, m_n;
    logic [9:0]  anchor, anchor_n;
    logic [9:0]  d0, d0_n, d127, d127_n;
    logic [6:0]  band_code_n, band_fall;
    logic [1:0]  gain_code, gain_code_n;
    logic [4:0]  length, length_n;
    logic        slow, slow_n, first, first_n;
    logic        chords_done, chords_done_n, measured, measured_n;
    logic [4:0]  gain_step, gain_step_n;
    logic [13:0] reference_count, reference_count_n, trip_count, trip_count_n, reference_short, reference_short_n;
    logic [15:0] chord_low_n, chord_high_n;
    logic [9:0]  span_n;
    logic [13:0] trial, trial_n, pending_error, pending_error_n;
    logic signed [14:0] long_error;
    logic        trial_high, trial_high_n, trial_long, trial_long_n, trials, pending, pending_n;
    logic [6:0]  trial_size, trial_size_n, trial_next, first_size, first_size_n;
    logic [13:0] first_trial, first_trial_n;
    logic [6:0]  seek_size, seek_size_n;
    logic        seek_past, seek_past_n, seek_fresh, seek_fresh_n, seek_close, seek_close_n;
    logic [31:0] product, product_n;
    logic [8:0]  band_step, band_step_n;
    logic [6:0]  size_low_n, size_high_n;
    logic [3:0]  work, work_n;
    logic        launch, launch_n;
    logic        window_above, window_above_n, window_below, window_below_n;
    logic        issued, issued_n;
    logic [1:0]  pulse;
    logic        preset_n, steer_up_n, steer_dn_n, step_up_n, step_dn_n, pump_en_n;
    logic        tdc_en_n, cnt_en_n, compare_n, rearm_n, trip_low_n, cal_fail_n;
    logic [6:0]  step_size_n;

    // counter, multiplier and divider
    logic        count_start, count_done;
    logic [3:0]  segments;
    logic [13:0] count_total, count_partial;
    logic        divide_start, divide_last, divide_done, divide_overflow;
    logic [34:0] dividend;
    logic [26:0] divisor;
    logic [8:0]  quotient, quotient_next;
    logic        multiply_start, multiply_done;
    logic [19:0] factor_a;
    logic [15:0] factor_b;
    logic [35:0] factor_product;
    logic [6:0]  size_code, trial_code, fine_code;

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
    logic [13:0] magnitude;
    logic        settled, fast_limit, slow_limit, ready;

    // trip span and gain choice
    logic signed [14:0] span_count;
    logic [9:0]  span_now;
    logic [15:0] span_scaled;
    logic [14:0] bound1, bound2, bound3;

    // trip search
    logic        past, changed, forward, move_up;
    logic [6:0]  seek_next;
    logic [16:0] chord_sum;
    logic [21:0] trial_product;
    logic signed [21:0] shortfall, rise;
    logic signed [7:0]  moved;
    logic [27:0] secant_product, slope_secant, slope_trial;
    logic        secant, pooled;
    logic [14:0] trial_sum;
    logic [8:0]  secant_move;
    logic signed [10:0] secant_code;

    frequency_count counter (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(count_start),
        .segments(segments),
        .position(position),
        .bad(bad),
        .busy(),
        .done(count_done),
        .total(count_total),
        .partial(count_partial)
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

        // relative band step at the lock band b in quarters of an eighth of a 32-period count,
        // 1024 M (D0 - D127) / (127 D127 + b (D0 - D127)), from the products M (D0 - D127) (held in product) and
        // b (D0 - D127) (still on the multiplier)
        step_divisor = 27'({d127, 7'd0}) - 27'(d127) + 27'(factor_product[17:0]);

        // first step sizes round(64 * band_step / chord) in 1/64 of a test charge, band_step in quarter eighths;
        // the step divide truncates, so the band step is taken at the middle of its quarter to avoid a bias
        chord = work == WORK_SIZE_HIGH ? chord_high : chord_low;
        size_code = quotient == 9'd0 ? 7'd1 : divide_overflow || quotient > 9'd127 ? 7'd127 : 7'(quotient);

        // a trial step of k codes moved the count by `trial` eighths: k * band step / trial, rounded, the band step
        // in quarter eighths of a 32-period count and 15/8 of it in a 60-period count
        trial_next = trial_high ? size_high : size_low;
        trial_product = 22'(trial_next) * 22'({band_step, 1'b1}) * (pooled ? 22'd23 : trial_long ? 22'd15 : 22'd1);
        trial_code = trial == 14'd0 && !pooled ? trial_next : size_code;

        // second trial: the secant through both trials toward the band step, in 1/64 eighths of a 60-period count,
        // the first trial's 32-period count taken 15/8 as large. The counts' truncation can tilt the secant of two
        // nearby trials by several times, so it is taken only while its slope is within a factor of two of the
        // second trial's own ratio, which is used otherwise; both counts are pooled over 92 periods when the
        // first trial kept its size
        shortfall = 22'(15 * {band_step, 1'b1}) - 22'({trial, 6'd0});
        rise = 22'({trial, 6'd0}) - 22'(first_trial) * 22'd120;
        moved = 8'(trial_next) - 8'(first_size);
        slope_secant = 28'(trial_next) * 28'(rise < 0 ? -rise : rise);
        slope_trial = 28'({trial, 6'd0}) * 28'(moved < 0 ? -moved : moved);
        secant = trial_long && moved != 8'sd0 && rise != 22'sd0 && (rise > 0) == (moved > 0)
                 && {slope_secant, 1'b0} >= slope_trial && slope_secant <= {slope_trial, 1'b0};
        trial_sum = 15'(trial) + 15'(first_trial);
        pooled = trial_long && moved == 8'sd0 && first_trial != 14'd0 && trial != 14'd0;
        secant_product = 28'(moved < 0 ? -moved : moved) * 28'(shortfall < 0 ? -shortfall : shortfall);
        secant_move = divide_overflow ? 9'h1ff : quotient;
        secant_code = shortfall < 0 ? $signed({4'd0, trial_next}) - $signed({2'd0, secant_move})
                                    : $signed({4'd0, trial_next}) + $signed({2'd0, secant_move});
        if (secant)
            trial_code = secant_code < 11'sd1 ? 7'd1 : secant_code > 11'sd127 ? 7'd127 : 7'(secant_code);

        // fine FLL step round(128 |error| / (chord_low + chord_high)); zero means the error is under half a code
        chord_sum = 17'(chord_low) + 17'(chord_high);
        fine_code = divide_overflow || quotient > 9'd127 ? 7'd127 : 7'(quotient);

        if (state == R127 || state == DIVIDE) begin
            dividend = 35'(band_dividend);
            divisor = 27'(band_divisor);
        end else if (work == WORK_STEP) begin
            dividend = {product[24:0], 10'd0};
            divisor = step_divisor;
        end else if (work == WORK_TRIAL && secant) begin
            dividend = 35'({secant_product, 1'b0}) + 35'(rise < 0 ? -rise : rise);
            divisor = 27'({rise < 0 ? -rise : rise, 1'b0});
        end else if (work == WORK_TRIAL && pooled) begin
            dividend = 35'(trial_product) + 35'({trial_sum, 5'd0});
            divisor = 27'({trial_sum, 6'd0});
        end else if (work == WORK_TRIAL) begin
            dividend = trial_long ? 35'(trial_product) + 35'({trial, 5'd0}) : 35'(trial_product) + 35'({trial, 2'd0});
            divisor = trial_long ? 27'({trial, 6'd0}) : 27'({trial, 3'd0});
        end else if (state == FINE_STEER) begin
            // the first step after the fine gain comes from its last 60-period count, 15/8 of a 32-period one
            dividend = 35'({pending_error, 11'd0}) + 35'(chord_sum) * 35'd15;
            divisor = 27'(chord_sum) * 27'd30;
        end else if (state == FINE) begin
            dividend = 35'({magnitude, 8'd0}) + 35'(chord_sum);
            divisor = 27'({chord_sum, 1'b0});
        end else begin
            dividend = 35'({band_step, 5'd16}) + 35'(chord);
            divisor = 27'({chord, 1'b0});
        end
    end

    // frequency error of the last count, four periods in the coarse loop and 32 in the fine loop
    always_comb begin
        advance = {1'b0, position} - {1'b0, anchor};
        if (position < anchor)
            advance = advance + 11'(POSITIONS);

        if (state == COARSE) begin
            error = 15'(count_total) - 15'({m, 5'd0});
            tolerance = 15'sd1;
        end else begin
            error = 15'(count_total) - 15'({m, 8'd0});
            tolerance = 15'((6'(m) + 6'd4) >> 3);
        end
        magnitude = error < 0 ? 14'(-error) : 14'(error);
        long_error = 15'(count_total) - 15'(m) * 15'd480;
        settled = error <= tolerance && error >= -tolerance;
        slow_limit = error < 0 && window_above && !band_override;
        fast_limit = error > 0 && window_below && !band_override;

        // the lock waits for the drift-step sizes, which a band override leaves unmeasured
        ready = work == WORK_DONE || !measured;
    end

    // gain code from the trip span S at ratio M: 64 S < t M against each threshold t
    always_comb begin
        span_count = 15'(count_total) - 15'(trip_count);
        span_now = span_count < 0 ? 10'd0 : span_count > 15'sd1023 ? 10'd1023 : 10'(span_count);
        span_scaled = {span_now, 6'd0};
        bound1 = 15'(limit1) * 15'(m);
        bound2 = 15'(limit2) * 15'(m);
        bound3 = 15'(limit3) * 15'(m);
    end

    // trip search on the drift-step source: each move is read back two edges later, the move halves at every
    // change of the comparator, and the search ends on a one-code move that crosses the trip in its own direction
    always_comb begin
        past = gain_step == SEEK_BOTTOM ? below : above;
        changed = !seek_fresh && past != seek_past;
        seek_next = changed && seek_size != 7'd1 ? seek_size >> 1 : seek_size;
        forward = !past;
        move_up = gain_step == SEEK_BOTTOM ? !forward : forward;
    end

    // multiplier operands
    always_comb begin
        case (work)
            WORK_SPAN: begin
                factor_a = 20'(spread);
                factor_b = 16'(m);
            end
            default: begin
                factor_a = 20'(spread);
                factor_b = 16'(band_code);
            end
        endcase
    end

    always_comb begin
        state_n = state;
        entry = 1'b0;
        window_step = 1'b0;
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
        measured_n = measured;
        gain_step_n = gain_step;
        reference_count_n = reference_count;
        trip_count_n = trip_count;
        chord_low_n = chord_low;
        chord_high_n = chord_high;
        span_n = span;
        trial_n = trial;
        trial_high_n = trial_high;
        trial_long_n = trial_long;
        trial_size_n = trial_size;
        first_size_n = first_size;
        first_trial_n = first_trial;
        reference_short_n = reference_short;
        pending_n = pending;
        pending_error_n = pending_error;
        seek_size_n = seek_size;
        seek_past_n = seek_past;
        seek_fresh_n = seek_fresh;
        seek_close_n = seek_close;
        product_n = product;
        band_step_n = band_step;
        size_low_n = size_low;
        size_high_n = size_high;
        work_n = work;
        launch_n = 1'b0;
        window_above_n = compare ? above : window_above;
        window_below_n = compare ? below : window_below;
        issued_n = issued;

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
        trials = state == GAIN && (gain_step == COUNT_TOP || gain_step == RETRIAL_DN || gain_step == COUNT_BOTTOM
                                   || gain_step == RETRIAL_UP);
        segments = state == COARSE ? 4'd1 : trials ? 4'd15 : 4'd8;
        divide_start = 1'b0;
        multiply_start = 1'b0;

        // band step and step sizes
        case (work)
            WORK_SPAN, WORK_SPREAD:
                multiply_start = launch;
            WORK_STEP, WORK_SIZE_LOW, WORK_SIZE_HIGH, WORK_TRIAL:
                divide_start = launch;
            default: ;
        endcase
        case (work)
            WORK_SPAN: begin
                if (multiply_done) begin
                    product_n = factor_product[31:0];
                    work_n = WORK_WAIT;
                end
            end
            // the band step waits for the chords, which are taken at the lock band
            WORK_WAIT: begin
                if (chords_done) begin
                    work_n = WORK_SPREAD;
                    launch_n = 1'b1;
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
                    work_n = WORK_SIZE_LOW;
                    launch_n = 1'b1;
                end
            end
            WORK_SIZE_LOW, WORK_SIZE_HIGH: begin
                if (divide_done) begin
                    if (work == WORK_SIZE_LOW) begin
                        size_low_n = size_code;
                        launch_n = 1'b1;
                        work_n = WORK_SIZE_HIGH;
                    end else begin
                        size_high_n = size_code;
                        work_n = WORK_DONE;
                    end
                end
            end
            WORK_TRIAL: begin
                if (divide_done) begin
                    if (trial_high)
                        size_high_n = trial_code;
                    else
                        size_low_n = trial_code;
                    work_n = WORK_DONE;
                end
            end
            default: ;
        endcase

        case (state)
            // D0 and D127 over three periods each
            R0, R127: begin
                if (state == R0)
                    m_n = ratio;
                if (band_override) begin
                    // the override band stands for the finder's: straight to the coarse FLL
                    preset_n = 1'b0;
                    state_n = COARSE;
                    entry = 1'b1;
                    timer_n = 8'd0;
                    length_n = 5'd16;
                    first_n = 1'b1;
                    window_above_n = 1'b0;
                    window_below_n = 1'b0;
                end else if (timer == 8'd0) begin
                    anchor_n = position;
                    if (bad)
                        timer_n = 8'd0;
                end else if (timer == 8'd3) begin
                    timer_n = 8'd0;
                    if (!bad) begin
                        if (state == R0 && advance[9:0] > D0_LIMIT) begin
                            d0_n = advance[9:0];
                            cal_fail_n = 1'b1;
                            state_n = FAIL;
                        end else if (state == R0) begin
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
                if (band_override) begin
                    preset_n = 1'b0;
                    state_n = COARSE;
                    entry = 1'b1;
                    timer_n = 8'd0;
                    length_n = 5'd16;
                    first_n = 1'b1;
                    window_above_n = 1'b0;
                    window_below_n = 1'b0;
                end else if (divide_last) begin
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
                        measured_n = 1'b1;
                        work_n = WORK_SPAN;
                        launch_n = 1'b1;
                    end
                end
            end

            COARSE: begin
                compare_n = pulse == 2'd3;
                count_start = timer == 8'd1;
                if (count_done) begin
                    timer_n = 8'd0;
                    if (settled) begin
                        if (chords_done) begin
                            state_n = FINE;
                            first_n = 1'b1;
                        end else begin
                            state_n = GAIN;
                            entry = 1'b1;
                            gain_step_n = SEEK_LOW;
                            seek_size_n = SEEK_START;
                            seek_fresh_n = 1'b1;
                            seek_close_n = 1'b0;
                            compare_n = 1'b0;
                        end
                    end else if (slow_limit || fast_limit) begin
                        window_step = 1'b1;
                    end else begin
                        slow_n = error < 0;
                        first_n = 1'b0;
                        if (!first && slow_n != slow && length != 5'd1)
                            length_n = length >> 1;
                        steer_up_n = slow_n;
                        steer_dn_n = !slow_n;
                        state_n = COARSE_STEER;
                        timer_n = 8'd1;
                    end
                end
            end

            COARSE_STEER: begin
                compare_n = pulse == 2'd3;
                if (timer >= 8'(length)) begin
                    state_n = COARSE;
                    timer_n = 8'd0;
                end else begin
                    steer_up_n = steer_up;
                    steer_dn_n = steer_dn;
                end
            end

            // fine FLL: a drift step sized from the chords for each count's error, so it lands in one or two
            FINE: begin
                compare_n = pulse == 2'd3;
                count_start = timer == 8'd1;
                if (count_done) begin
                    timer_n = 8'd0;
                    if (settled && !ready) begin
                        state_n = FINE;
                    end else if (settled) begin
                        state_n = LOCK;
                        pump_en_n = 1'b1;
                        tdc_en_n = 1'b0;
                        cnt_en_n = 1'b0;
                        compare_n = 1'b0;
                    end else if (slow_limit || fast_limit) begin
                        window_step = 1'b1;
                    end else begin
                        slow_n = error < 0;
                        divide_start = 1'b1;
                        issued_n = 1'b0;
                        pending_n = 1'b0;
                        state_n = FINE_STEER;
                    end
                end
            end

            FINE_STEER: begin
                compare_n = pulse == 2'd3;
                if (pending && work == WORK_DONE) begin
                    divide_start = 1'b1;
                    pending_n = 1'b0;
                end else if (!issued && !pending && work != WORK_TRIAL && divide_done) begin
                    timer_n = 8'd0;
                    if (quotient == 9'd0 && !divide_overflow && ready) begin
                        state_n = LOCK;
                        pump_en_n = 1'b1;
                        tdc_en_n = 1'b0;
                        cnt_en_n = 1'b0;
                        compare_n = 1'b0;
                    end else if (quotient == 9'd0 && !divide_overflow) begin
                        state_n = FINE;
                    end else begin
                        step_up_n = slow;
                        step_dn_n = !slow;
                        step_size_n = fine_code;
                        issued_n = 1'b1;
                    end
                end else if (issued && timer == SETTLE - 8'd1) begin
                    state_n = FINE;
                    timer_n = 8'd0;
                end
            end

            GAIN: begin
                case (gain_step)
                    SEEK_LOW, SEEK_HIGH, SEEK_TOP, SEEK_BOTTOM: begin
                        if (timer == 8'd1) begin
                            timer_n = 8'd0;
                            if (past && seek_close) begin
                                // trial steps wait for their first sizes
                                if ((gain_step == SEEK_TOP || gain_step == SEEK_BOTTOM) && work != WORK_DONE)
                                    timer_n = 8'd1;
                                else
                                    gain_step_n = gain_step + 5'd1;
                            end else begin
                                step_up_n = move_up;
                                step_dn_n = !move_up;
                                step_size_n = seek_next;
                                seek_size_n = seek_next;
                                seek_past_n = past;
                                seek_fresh_n = 1'b0;
                                seek_close_n = forward && seek_next == 7'd1;
                            end
                        end
                    end

                    MOVE_DN, MOVE_UP: begin
                        if (work == WORK_DONE) begin
                            gain_step_n = gain_step + 5'd1;
                            timer_n = 8'd0;
                            // a first trial that had the size runs the longer count again without a move
                            if (trial_next != trial_size) begin
                                step_up_n = (gain_step == MOVE_UP) == (trial_next > trial_size);
                                step_dn_n = (gain_step == MOVE_UP) != (trial_next > trial_size);
                                step_size_n = trial_next > trial_size ? trial_next - trial_size : trial_size - trial_next;
                            end
                        end
                    end

                    CHARGE_UP, CHARGE_DN: begin
                        if (timer >= test_charge) begin
                            gain_step_n = gain_step + 5'd1;
                            timer_n = 8'd0;
                        end else begin
                            steer_up_n = gain_step == CHARGE_UP;
                            steer_dn_n = gain_step == CHARGE_DN;
                        end
                    end

                    default: begin
                        count_start = timer == SETTLE;
                        if (count_done) begin
                            gain_step_n = gain_step + 5'd1;
                            timer_n = 8'd0;
                            seek_size_n = SEEK_START;
                            seek_fresh_n = 1'b1;
                            seek_close_n = 1'b0;
                            case (gain_step)
                                COUNT_LOW: begin
                                    trip_count_n = count_total;
                                    reference_count_n = count_total;
                                end
                                CHORD_LOW:
                                    chord_low_n = count_total > reference_count ? 16'(count_total - reference_count) : 16'd0;
                                COUNT_HIGH: begin
                                    span_n = span_now;
                                    gain_code_n = span_scaled < 16'(bound1) ? 2'd3 : span_scaled < 16'(bound2) ? 2'd2
                                                  : span_scaled < 16'(bound3) ? 2'd1 : 2'd0;
                                    reference_count_n = count_total;
                                end
                                CHORD_HIGH: begin
                                    chord_high_n = reference_count > count_total ? 16'(reference_count - count_total) : 16'd0;
                                    chords_done_n = 1'b1;
                                end
                                COUNT_TOP, COUNT_BOTTOM: begin
                                    reference_count_n = count_total;
                                    reference_short_n = count_partial;
                                    trial_size_n = gain_step == COUNT_TOP ? size_high : size_low;
                                    step_dn_n = gain_step == COUNT_TOP;
                                    step_up_n = gain_step == COUNT_BOTTOM;
                                    step_size_n = gain_step == COUNT_TOP ? size_high : size_low;
                                end
                                TRIAL_DN, RETRIAL_DN: begin
                                    if (gain_step == TRIAL_DN)
                                        trial_n = reference_short > count_total ? reference_short - count_total : 14'd0;
                                    else
                                        trial_n = reference_count > count_total ? reference_count - count_total : 14'd0;
                                    first_size_n = trial_size;
                                    first_trial_n = trial;
                                    trial_long_n = gain_step == RETRIAL_DN;
                                    trial_high_n = 1'b1;
                                    trial_size_n = size_high;
                                    work_n = WORK_TRIAL;
                                    launch_n = 1'b1;
                                end
                                TRIAL_UP, RETRIAL_UP: begin
                                    if (gain_step == TRIAL_UP)
                                        trial_n = count_total > reference_short ? count_total - reference_short : 14'd0;
                                    else
                                        trial_n = count_total > reference_count ? count_total - reference_count : 14'd0;
                                    first_size_n = trial_size;
                                    first_trial_n = trial;
                                    trial_long_n = gain_step == RETRIAL_UP;
                                    trial_high_n = 1'b0;
                                    trial_size_n = size_low;
                                    work_n = WORK_TRIAL;
                                    launch_n = 1'b1;
                                end
                                default: ;
                            endcase

                            // the fine FLL takes its first step from the last trial's count, or counts afresh when no
                            // trial ran
                            if (gain_step == RETRIAL_UP) begin
                                state_n = FINE_STEER;
                                entry = 1'b1;
                                pending_n = 1'b1;
                                pending_error_n = long_error < 0 ? 14'(-long_error) : 14'(long_error);
                                slow_n = long_error < 0;
                                issued_n = 1'b0;
                                window_above_n = 1'b0;
                                window_below_n = 1'b0;
                            end else if (gain_step == CHORD_HIGH && !measured) begin
                                state_n = FINE;
                                entry = 1'b1;
                                first_n = 1'b1;
                                window_above_n = 1'b0;
                                window_below_n = 1'b0;
                            end
                        end
                    end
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

        // the trip searches clock the comparator every cycle, with its upper input on the 30% tap for the
        // first trip and on the 70% tap for the second
        trip_low_n = 1'b0;
        if (state_n == GAIN) begin
            case (gain_step_n)
                SEEK_LOW: begin
                    compare_n = 1'b1;
                    trip_low_n = 1'b1;
                end
                SEEK_HIGH: begin
                    compare_n = 1'b1;
                    rearm_n = 1'b1;
                end
                SEEK_TOP, SEEK_BOTTOM:
                    compare_n = 1'b1;
                default: ;
            endcase
        end

        // window limit: one band toward the target, then the coarse loop again
        if (window_step) begin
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
        end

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
            step_up_n = 1'b0;
            step_dn_n = 1'b0;
            compare_n = 1'b0;
            rearm_n = 1'b0;
            trip_low_n = 1'b0;
        end
        fail_state_n = cal_fail_n && !cal_fail ? state : fail_state;

        // the override loads the band register itself
        if (band_override)
            band_code_n = override_band;

        if (restart) begin
            state_n = RESTART;
            timer_n = 8'd0;
            band_code_n = 7'd0;
            gain_code_n = 2'd0;
            chords_done_n = 1'b0;
            measured_n = 1'b0;
            chord_low_n = 16'd0;
            chord_high_n = 16'd0;
            span_n = 10'd0;
            preset_n = 1'b1;
            steer_up_n = 1'b0;
            steer_dn_n = 1'b0;
            step_up_n = 1'b0;
            step_dn_n = 1'b0;
            step_size_n = 7'd0;
            pump_en_n = 1'b0;
            tdc_en_n = 1'b1;
            cnt_en_n = 1'b1;
            compare_n = 1'b0;
            rearm_n = 1'b0;
            trip_low_n = 1'b0;
            cal_fail_n = 1'b0;
            fail_state_n = 4'd0;
            count_start = 1'b0;
            divide_start = 1'b0;
            multiply_start = 1'b0;
            work_n = WORK_IDLE;
            launch_n = 1'b0;
            pending_n = 1'b0;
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
            measured <= 1'b0;
            gain_step <= '0;
            reference_count <= '0;
            trip_count <= '0;
            chord_low <= '0;
            chord_high <= '0;
            span <= '0;
            trial <= '0;
            trial_high <= 1'b0;
            trial_long <= 1'b0;
            trial_size <= '0;
            first_size <= '0;
            first_trial <= '0;
            reference_short <= '0;
            pending <= 1'b0;
            pending_error <= '0;
            seek_size <= SEEK_START;
            seek_past <= 1'b0;
            seek_fresh <= 1'b1;
            seek_close <= 1'b0;
            product <= '0;
            band_step <= '0;
            size_low <= '0;
            size_high <= '0;
            work <= WORK_IDLE;
            launch <= 1'b0;
            window_above <= 1'b0;
            window_below <= 1'b0;
            issued <= 1'b0;
            pulse <= '0;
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
            trip_low <= 1'b0;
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
            measured <= measured_n;
            gain_step <= gain_step_n;
            reference_count <= reference_count_n;
            trip_count <= trip_count_n;
            chord_low <= chord_low_n;
            chord_high <= chord_high_n;
            span <= span_n;
            trial <= trial_n;
            trial_high <= trial_high_n;
            trial_long <= trial_long_n;
            trial_size <= trial_size_n;
            first_size <= first_size_n;
            first_trial <= first_trial_n;
            reference_short <= reference_short_n;
            pending <= pending_n;
            pending_error <= pending_error_n;
            seek_size <= seek_size_n;
            seek_past <= seek_past_n;
            seek_fresh <= seek_fresh_n;
            seek_close <= seek_close_n;
            product <= product_n;
            band_step <= band_step_n;
            size_low <= size_low_n;
            size_high <= size_high_n;
            work <= work_n;
            launch <= launch_n;
            window_above <= window_above_n;
            window_below <= window_below_n;
            issued <= issued_n;
            pulse <= pulse + 2'd1;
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
            trip_low <= trip_low_n;
            cal_fail <= cal_fail_n;
        end

    // in lock the band moves half a period after the edge that starts the drift step's charge, away from the
    // track window and the pump pulse; the finder's and the FLL's writes stay on the rising edge
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            band_fall <= '0;
        else
            band_fall <= band_code;

    assign band = pump_en ? band_fall : band_code;
    assign sized = work == WORK_DONE;
    assign ratio_used = m;

endmodule
