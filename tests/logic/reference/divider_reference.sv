// divider of commit ea97233, renamed divider_reference: the reference of tests/logic/tb_divider_compare.sv
`timescale 1ns / 1ps

module divider_reference #(
    parameter int NUMERATOR = 40,
    parameter int DENOMINATOR = 16,
    parameter int QUOTIENT = 24
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [NUMERATOR-1:0]   numerator,
    input  logic [DENOMINATOR-1:0] denominator,
    input  logic [4:0]             bits,
    output logic                   done,
    output logic [QUOTIENT-1:0]    quotient
);

    localparam int WIDE = NUMERATOR + 1;

    logic [WIDE-1:0] remainder;
    logic [WIDE-1:0] divisor;
    logic [WIDE-1:0] limit;
    logic [4:0]      left;
    logic            busy;

    // a quotient wider than bits saturates, and so does a zero denominator
    assign limit = {{(WIDE - DENOMINATOR){1'b0}}, denominator} << bits;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor <= '0;
            left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= {1'b0, numerator};
                divisor <= limit >> 1;
                left <= bits;
                quotient <= '0;
                if (denominator == '0 || {1'b0, numerator} >= limit) begin
                    quotient <= QUOTIENT'((64'd1 << bits) - 64'd1);
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    busy <= 1'b1;
                end
            end else if (busy) begin
                if (remainder >= divisor) begin
                    remainder <= remainder - divisor;
                    quotient <= {quotient[QUOTIENT-2:0], 1'b1};
                end else begin
                    quotient <= {quotient[QUOTIENT-2:0], 1'b0};
                end
                divisor <= divisor >> 1;
                left <= left - 1'b1;
                if (left == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
