`timescale 1ns/1ps

module frequency_count (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  segments,
    input  logic [9:0]  position,
    input  logic        bad,
    output logic        busy,
    output logic        done,
    output logic [13:0] total,
    output logic [13:0] partial
);

    localparam int SPAN = 1016;

    logic       anchored;
    logic [9:0] anchor;
    logic [3:0] left;
    logic [1:0] timer;
    logic [10:0] advance;

    // ring cycles in eighths since the anchor, modulo the counter period
    always_comb begin
        advance = {1'b0, position} - {1'b0, anchor};
        if (position < anchor)
            advance = advance + 11'(SPAN);
    end

    // snapshots every four periods, summed over the segments
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            anchored <= 1'b0;
            anchor <= '0;
            left <= '0;
            timer <= '0;
            total <= '0;
            partial <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            timer <= timer + 2'd1;
            if (start) begin
                busy <= 1'b1;
                anchored <= !bad;
                anchor <= position;
                left <= segments;
                timer <= 2'd1;
                total <= '0;
            end else if (busy && !anchored) begin
                anchored <= !bad;
                anchor <= position;
                timer <= 2'd1;
            end else if (busy && timer == 2'd0) begin
                if (bad) begin
                    // a bad snapshot starts the whole count again
                    anchored <= 1'b0;
                    left <= segments;
                    total <= '0;
                end else begin
                    anchor <= position;
                    total <= total + 14'(advance);
                    left <= left - 4'd1;

                    // the first 32 periods of a longer count
                    if (left == segments - 4'd7)
                        partial <= total + 14'(advance);
                    if (left == 4'd1) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end

endmodule
