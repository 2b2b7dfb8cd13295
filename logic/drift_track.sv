`timescale 1ns/1ps

module drift_track (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        compare,
    input  logic        rearm,
    input  logic        above,
    input  logic        below,
    input  logic [6:0]  band,
    input  logic [6:0]  size_low,
    input  logic [6:0]  size_high,
    output logic        compare_next,
    output logic        rearm_next,
    output logic        step_up_next,
    output logic        step_dn_next,
    output logic [6:0]  size_next,
    output logic        suspend
);

    // 8 us at 250 MHz
    localparam logic [10:0] SUSPENSION = 11'd2000;

    logic [3:0]  timer;
    logic [1:0]  above_run, below_run;
    logic [10:0] hold;

    always_comb begin
        compare_next = active && timer == 4'd15;
        // a step down is taken with vctrl at the top of the window, where chord_high was measured
        size_next = above ? size_high : size_low;

        rearm_next = active && rearm;
        step_up_next = 1'b0;
        step_dn_next = 1'b0;
        if (active && compare) begin
            if (rearm) begin
                // a band step smaller than the hysteresis can leave the fine control outside 30 to 70%, so the
                // rearm also ends with the suspension after the step
                if ((!above && !below) || hold == 11'd0)
                    rearm_next = 1'b0;
            end else if (above && above_run == 2'd3 && band != 7'd0) begin
                step_dn_next = 1'b1;
                rearm_next = 1'b1;
            end else if (below && below_run == 2'd3 && band != 7'd127) begin
                step_up_next = 1'b1;
                rearm_next = 1'b1;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            above_run <= '0;
            below_run <= '0;
            hold <= '0;
        end else if (!active) begin
            timer <= '0;
            above_run <= '0;
            below_run <= '0;
            hold <= '0;
        end else begin
            timer <= timer + 4'd1;
            if (hold != 11'd0)
                hold <= hold - 11'd1;

            if (compare) begin
                if (rearm || step_up_next || step_dn_next || (!above && !below)) begin
                    above_run <= '0;
                    below_run <= '0;
                end else if (above) begin
                    below_run <= '0;
                    if (above_run != 2'd3)
                        above_run <= above_run + 2'd1;
                end else begin
                    above_run <= '0;
                    if (below_run != 2'd3)
                        below_run <= below_run + 2'd1;
                end
            end

            if (step_up_next || step_dn_next)
                hold <= SUSPENSION;
        end

    assign suspend = hold != 11'd0;

endmodule
