`timescale 1ns/1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  ratio_strap,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [7:0]  phase,
    input  logic [7:0]  count,
    input  logic        above,
    input  logic        below,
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
    output logic        locked,
    output logic        cal_fail
);

    logic [1:0]  sync;
    logic        reset_n;

    logic        restart, band_override, gain_override, track_enable;
    logic [4:0]  ratio, ratio_used;
    logic [6:0]  override_band, band_code;
    logic [1:0]  override_gain;
    logic [7:0]  test_charge;
    logic [9:0]  limit1, limit2, limit3;
    logic [3:0]  state, fail_state;
    logic [15:0] chord_low, chord_high, loss_count;
    logic [9:0]  span;
    logic [6:0]  size_low, size_high;
    logic        sized;

    logic [2:0]  eighth;
    logic        phase_bad, bad;
    logic [9:0]  position;

    logic        lock_wake_tdc, lock_wake_cnt, lock_lost, suspend;
    logic        in_lock, tracking;
    logic        track_compare, track_rearm, track_step_up, track_step_dn;
    logic [6:0]  track_size;

    // reset asserted at once, released on the second edge
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];
    assign in_lock = state == 4'd9;
    // tracking needs the drift-step sizes and stays off under a band override
    assign tracking = in_lock && track_enable && !band_override && sized;

    apb_regs registers (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .ratio_strap(ratio_strap),
        .restart(restart),
        .band_override(band_override),
        .gain_override(gain_override),
        .track_enable(track_enable),
        .ratio(ratio),
        .override_band(override_band),
        .override_gain(override_gain),
        .test_charge(test_charge),
        .limit1(limit1),
        .limit2(limit2),
        .limit3(limit3),
        .locked(locked),
        .cal_fail(cal_fail),
        .tracking(tracking),
        .state(state),
        .fail_state(fail_state),
        .chord_low(chord_low),
        .chord_high(chord_high),
        .span(span),
        .band(band),
        .gain(gain),
        .loss_count(loss_count)
    );

    tdc_decode decode (
        .phase(phase),
        .count(count),
        .eighth(eighth),
        .phase_bad(phase_bad),
        .position(position),
        .bad(bad)
    );

    sequencer control (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .restart(restart),
        .ratio(ratio),
        .test_charge(test_charge),
        .limit1(limit1),
        .limit2(limit2),
        .limit3(limit3),
        .band_override(band_override),
        .override_band(override_band),
        .gain_override(gain_override),
        .override_gain(override_gain),
        .position(position),
        .bad(bad),
        .above(above),
        .below(below),
        .lock_wake_tdc(lock_wake_tdc),
        .lock_wake_cnt(lock_wake_cnt),
        .lock_lost(lock_lost),
        .track_compare(track_compare),
        .track_rearm(track_rearm),
        .track_step_up(track_step_up),
        .track_step_dn(track_step_dn),
        .track_size(track_size),
        .band(band),
        .gain(gain),
        .preset(preset),
        .steer_up(steer_up),
        .steer_dn(steer_dn),
        .step_up(step_up),
        .step_dn(step_dn),
        .step_size(step_size),
        .pump_en(pump_en),
        .tdc_en(tdc_en),
        .cnt_en(cnt_en),
        .compare(compare),
        .rearm(rearm),
        .trip_low(trip_low),
        .cal_fail(cal_fail),
        .state(state),
        .fail_state(fail_state),
        .band_code(band_code),
        .ratio_used(ratio_used),
        .chord_low(chord_low),
        .chord_high(chord_high),
        .span(span),
        .size_low(size_low),
        .size_high(size_high),
        .sized(sized)
    );

    lock_detect lock_check (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .active(in_lock),
        .suspend(suspend),
        .tdc_en(tdc_en),
        .cnt_en(cnt_en),
        .eighth(eighth),
        .phase_bad(phase_bad),
        .position(position),
        .bad(bad),
        .ratio(ratio_used),
        .wake_tdc(lock_wake_tdc),
        .wake_cnt(lock_wake_cnt),
        .lost(lock_lost),
        .locked(locked),
        .loss_count(loss_count)
    );

    drift_track tracker (
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .active(tracking),
        .compare(compare),
        .rearm(rearm),
        .above(above),
        .below(below),
        .band(band_code),
        .size_low(size_low),
        .size_high(size_high),
        .compare_next(track_compare),
        .rearm_next(track_rearm),
        .step_up_next(track_step_up),
        .step_dn_next(track_step_dn),
        .size_next(track_size),
        .suspend(suspend)
    );

endmodule
