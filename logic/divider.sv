`timescale 1ns/1ps

module divider #(
    parameter int DIVIDEND = 35,
    parameter int DIVISOR = 27,
    parameter int QUOTIENT = 9,
    parameter int STEP = 3
) (
    input  logic                ref_clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic                busy,
    output logic                done,
    output logic                last,
    output logic [QUOTIENT-1:0] quotient,
    output logic [QUOTIENT-1:0] quotient_next,
    output logic                overflow
);

    localparam int WIDTH = (DIVIDEND > DIVISOR + QUOTIENT) ? DIVIDEND : DIVISOR + QUOTIENT;
    localparam int ROUNDS = (QUOTIENT + STEP - 1) / STEP;

    logic [WIDTH-1:0]    remainder, remainder_next;
    logic [WIDTH-1:0]    shifted, shifted_next;
    logic [3:0]          rounds;

    // quotient_next is the final quotient while last is high, one edge before done
    assign last = busy && rounds == 4'd1;

    // restoring division, STEP quotient bits a cycle
    always_comb begin
        remainder_next = remainder;
        shifted_next = shifted;
        quotient_next = quotient;
        for (int i = 0; i < STEP; i++) begin
            if (remainder_next >= shifted_next) begin
                remainder_next = remainder_next - shifted_next;
                quotient_next = {quotient_next[QUOTIENT-2:0], 1'b1};
            end else begin
                quotient_next = {quotient_next[QUOTIENT-2:0], 1'b0};
            end
            shifted_next = shifted_next >> 1;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            remainder <= '0;
            shifted <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            rounds <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= WIDTH'(dividend);
                shifted <= WIDTH'(divisor) << (STEP * ROUNDS - 1);
                quotient <= '0;
                overflow <= (WIDTH'(dividend) >> QUOTIENT) >= WIDTH'(divisor);
                rounds <= 4'(ROUNDS);
                busy <= 1'b1;
            end else if (busy) begin
                remainder <= remainder_next;
                shifted <= shifted_next;
                quotient <= quotient_next;
                rounds <= rounds - 4'd1;
                if (rounds == 4'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
