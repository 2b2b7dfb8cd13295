`timescale 1ns/1ps

module multiplier #(
    parameter int A = 20,
    parameter int B = 16,
    parameter int STEP = 2
) (
    input  logic           ref_clk,
    input  logic           rst_n,
    input  logic           start,
    input  logic [A-1:0]   a,
    input  logic [B-1:0]   b,
    output logic           busy,
    output logic           done,
    output logic [A+B-1:0] product
);

    // B must be a multiple of STEP
    localparam int ROUNDS = B / STEP;

    logic [A+B-1:0] product_next;
    logic [A:0]     upper;
    logic [4:0]     rounds;

    // shift-add, STEP bits of b a cycle from the low end; b enters the low half of the product
    always_comb begin
        product_next = product;
        for (int i = 0; i < STEP; i++) begin
            upper = {1'b0, product_next[A+B-1:B]} + (product_next[0] ? {1'b0, a} : '0);
            product_next = {upper, product_next[B-1:1]};
        end
    end

    // a is not held here, so it must stay steady while busy
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            product <= '0;
            rounds <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                product <= (A+B)'(b);
                rounds <= 5'(ROUNDS);
                busy <= 1'b1;
            end else if (busy) begin
                product <= product_next;
                rounds <= rounds - 5'd1;
                if (rounds == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
