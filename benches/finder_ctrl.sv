`timescale 1ns/1ps

module finder_ctrl #(
    parameter logic [4:0] RATIO = 5'd16
) (
    input  logic [19:0] sense,
    output logic [17:0] drive
);

    logic        ref_clk, rst_n, above, below;
    logic [7:0]  phase, count;
    logic [6:0]  band;
    logic [1:0]  gain;
    logic        preset, steer_up, steer_dn, tdc_en, cnt_en, compare, rearm, locked, cal_fail;
    logic        shown;

    assign {ref_clk, rst_n, phase, count, above, below} = sense;

    pll_ctrl control (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .ratio_strap(RATIO),
        .psel(1'b0),
        .penable(1'b0),
        .pwrite(1'b0),
        .paddr(8'd0),
        .pwdata(32'd0),
        .prdata(),
        .pready(),
        .pslverr(),
        .phase(phase),
        .count(count),
        .above(above),
        .below(below),
        .band(band),
        .gain(gain),
        .preset(preset),
        .steer_up(steer_up),
        .steer_dn(steer_dn),
        .step_up(),
        .step_dn(),
        .step_size(),
        .pump_en(),
        .tdc_en(tdc_en),
        .cnt_en(cnt_en),
        .compare(compare),
        .rearm(rearm),
        .trip_low(),
        .locked(locked),
        .cal_fail(cal_fail)
    );

    // outputs that reset high leave inverted, since the bridges start every output low
    assign drive = {band, gain, ~preset, steer_up, steer_dn, ~tdc_en, ~cnt_en, compare, rearm, locked, cal_fail};

    // state trace and the two counts, for the bench log
    always @(posedge ref_clk)
        $display("logic edge: state %0d band %0d position %0d", control.control.state, band, control.position);

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            shown <= 1'b0;
        end else if (!shown && control.control.state == 4'd2) begin
            $display("finder_d0 = %0d", control.control.d0);
            $display("finder_d127 = %0d", control.control.d127);
            shown <= 1'b1;
        end

endmodule
