`timescale 1ns/1ps

module lock_detect #(
    // eight passes span seven check intervals, in which a beat down to about 35 kHz drifts two
    // eighths from the first passing check
    parameter int PASSES = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        suspend,
    input  logic        tdc_en,
    input  logic        cnt_en,
    input  logic [2:0]  eighth,
    input  logic        phase_bad,
    input  logic [9:0]  position,
    input  logic        bad,
    input  logic [4:0]  ratio,
    output logic        wake_tdc,
    output logic        wake_cnt,
    output logic        lost,
    output logic        locked,
    output logic [15:0] loss_count
);

    localparam int SPAN = 1016;
    localparam int GAPS = 5;
    localparam int WIDTH = $clog2(PASSES + 1);

    logic [7:0]      frame;
    logic [2:0]      gap_code [GAPS];
    logic [GAPS-1:0] gap_taken;
    logic [GAPS-1:0] gap_bad;
    logic [2:0]      base_code, last_code, first_code;
    logic [9:0]      base_position;
    logic            base_taken, base_bad, last_taken, last_bad, first_taken;
    logic [WIDTH-1:0] passes;
    logic            failed;

    logic            check, complete, close, pass;
    logic [10:0]     advance;
    logic [10:0]     target;

    // gaps of 128, 64, 32, 16 and 8 cycles before the base at frame 0
    function automatic logic [7:0] gap_frame(input int i);
        return 8'(9'd256 - (9'd128 >> i));
    endfunction

    function automatic logic near(input logic [2:0] a, input logic [2:0] b);
        logic [2:0] difference;
        difference = a - b;
        return difference == 3'd0 || difference == 3'd1 || difference == 3'd7;
    endfunction

    // enables wanted over the next cycle, one cycle ahead of each snapshot
    always_comb begin
        wake_cnt = active && !suspend && (frame == 8'd255 || frame <= 8'd3);
        wake_tdc = wake_cnt;
        for (int i = 0; i < GAPS; i++)
            if (active && !suspend && frame == gap_frame(i) - 8'd1)
                wake_tdc = 1'b1;
    end

    // check at frame 4, at the end of the four-period count
    always_comb begin
        advance = {1'b0, position} - {1'b0, base_position};
        if (position < base_position)
            advance = advance + 11'(SPAN);
        target = {1'b0, ratio, 5'd0};

        check = active && !suspend && frame == 8'd4 && tdc_en && cnt_en;
        complete = base_taken && last_taken && &gap_taken;
        close = near(base_code, last_code) && (!first_taken || near(base_code, first_code));
        for (int i = 0; i < GAPS; i++)
            close = close && near(base_code, gap_code[i]);
        pass = close && !bad && !base_bad && !last_bad && ~|gap_bad
               && advance + 11'd1 >= target && advance <= target + 11'd1;
        lost = check && complete && !pass && failed;
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            frame <= 8'd5;
            gap_taken <= '0;
            gap_bad <= '0;
            for (int i = 0; i < GAPS; i++)
                gap_code[i] <= '0;
            base_code <= '0;
            base_position <= '0;
            base_taken <= 1'b0;
            base_bad <= 1'b0;
            last_code <= '0;
            last_taken <= 1'b0;
            last_bad <= 1'b0;
            first_code <= '0;
            first_taken <= 1'b0;
            passes <= '0;
            failed <= 1'b0;
            locked <= 1'b0;
            loss_count <= '0;
        end else if (!active) begin
            // the frame starts past the count window, so entry never looks like a check
            frame <= 8'd5;
            gap_taken <= '0;
            base_taken <= 1'b0;
            last_taken <= 1'b0;
            first_taken <= 1'b0;
            passes <= '0;
            failed <= 1'b0;
            locked <= 1'b0;
        end else if (suspend) begin
            frame <= frame + 8'd1;
            gap_taken <= '0;
            base_taken <= 1'b0;
            last_taken <= 1'b0;
            first_taken <= 1'b0;
        end else begin
            frame <= frame + 8'd1;

            for (int i = 0; i < GAPS; i++)
                if (frame == gap_frame(i) && tdc_en) begin
                    gap_code[i] <= eighth;
                    gap_taken[i] <= 1'b1;
                    gap_bad[i] <= phase_bad;
                end

            if (frame == 8'd0) begin
                last_code <= base_code;
                last_taken <= base_taken;
                last_bad <= base_bad;
                base_code <= eighth;
                base_position <= position;
                base_taken <= tdc_en && cnt_en;
                base_bad <= bad;
            end

            if (check) begin
                gap_taken <= '0;
                if (complete && pass) begin
                    failed <= 1'b0;
                    if (!first_taken) begin
                        first_code <= base_code;
                        first_taken <= 1'b1;
                    end
                    if (passes != WIDTH'(PASSES))
                        passes <= passes + 1'b1;
                    if (passes == WIDTH'(PASSES - 1))
                        locked <= 1'b1;
                end else if (complete) begin
                    passes <= '0;
                    failed <= 1'b1;
                    if (failed) begin
                        failed <= 1'b0;
                        locked <= 1'b0;
                        if (locked && loss_count != 16'hffff)
                            loss_count <= loss_count + 16'd1;
                    end
                end
            end
        end

endmodule
