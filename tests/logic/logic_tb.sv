`timescale 1ns/1ps

// the bench reads every output as one word and drives every input as one word, once a cycle
module logic_tb (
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
    input  logic [17:0] readings,
    output logic [28:0] controls
);

    logic [6:0] band;
    logic [1:0] gain;
    logic [6:0] step_size;
    logic preset, steer_up, steer_dn, step_up, step_dn;
    logic pump_en, tdc_en, cnt_en, compare, rearm, trip_low, locked, cal_fail;

    pll_ctrl dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .ratio_strap(ratio_strap),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .phase(readings[17:10]),
        .count(readings[9:2]),
        .above(readings[1]),
        .below(readings[0]),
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
        .locked(locked),
        .cal_fail(cal_fail)
    );

    assign controls = {band, gain, preset, steer_up, steer_dn, step_up, step_dn, step_size,
                       pump_en, tdc_en, cnt_en, compare, rearm, trip_low, locked, cal_fail};

endmodule
