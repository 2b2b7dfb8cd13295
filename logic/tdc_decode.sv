`timescale 1ns/1ps

module tdc_decode (
    input  logic [7:0] phase,
    input  logic [7:0] count,
    output logic [2:0] eighth,
    output logic       phase_bad,
    output logic [9:0] position,
    output logic       bad
);

    localparam logic signed [11:0] SPAN = 12'sd1016;

    logic [6:0] index;
    logic       listed;
    logic [1:0] ones;
    logic       mismatch;
    logic signed [11:0] edges;
    logic signed [11:0] eighths;

    counter_index lookup (
        .state(count[7:1]),
        .index(index),
        .listed(listed)
    );

    always_comb begin
        // eighths since the last rise of tdc0
        ones = 2'(phase[1]) + 2'(phase[2]) + 2'(phase[3]);
        eighth = phase[0] ? {1'b0, ones} : 3'd7 - {1'b0, ones};
        phase_bad = |(phase[3:0] ~^ phase[7:4]);

        // count0 and phase0 may disagree only beside a tdc0 edge, by one edge
        edges = 12'({index, count[0]});
        mismatch = 1'b0;
        if (count[0] != !eighth[2]) begin
            if (eighth[1:0] == 2'd0)
                edges = edges + 12'sd1;
            else if (eighth[1:0] == 2'd3)
                edges = edges - 12'sd1;
            else
                mismatch = 1'b1;
        end

        eighths = (edges <<< 2) + 12'(eighth[1:0]);
        if (eighths < 0)
            eighths = eighths + SPAN;
        else if (eighths >= SPAN)
            eighths = eighths - SPAN;
        position = eighths[9:0];
        bad = phase_bad | !listed | mismatch;
    end

endmodule
