`timescale 1ns / 1ps

module divider #(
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

    localparam int ALIGNED = NUMERATOR + QUOTIENT;
    localparam int WORK = DENOMINATOR + QUOTIENT;

    logic [ALIGNED-1:0]     aligned;
    logic                   saturate;
    logic [WORK-1:0]        work;
    logic [DENOMINATOR-1:0] divisor;
    logic [DENOMINATOR:0]   trial;
    logic [DENOMINATOR+1:0] difference;
    logic                   fits;
    logic [DENOMINATOR-1:0] rest;
    logic [4:0]             left;
    logic                   busy;

    // long division with the partial remainder on top of the numerator's unused bits, so the divisor
    // stays fixed. bits runs from 1 to QUOTIENT. The numerator is aligned so that its top bits
    // above bits form the first partial remainder.
    assign aligned = ALIGNED'(numerator) << (5'(QUOTIENT) - bits);

    // a quotient wider than bits saturates, and so does a zero denominator
    assign saturate = denominator == '0 || aligned[ALIGNED-1:QUOTIENT] >= NUMERATOR'(denominator);

    assign trial = work[WORK-1:QUOTIENT-1];
    assign difference = {1'b0, trial} - {2'b0, divisor};
    assign fits = !difference[DENOMINATOR+1];
    assign rest = fits ? DENOMINATOR'(difference) : DENOMINATOR'(trial);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            work <= '0;
            divisor <= '0;
            left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                work <= aligned[WORK-1:0];
                divisor <= denominator;
                left <= bits;
                quotient <= '0;
                if (saturate) begin
                    quotient <= QUOTIENT'((64'd1 << bits) - 64'd1);
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    busy <= 1'b1;
                end
            end else if (busy) begin
                work <= {rest, work[QUOTIENT-2:0], 1'b0};
                quotient <= {quotient[QUOTIENT-2:0], fits};
                left <= left - 1'b1;
                if (left == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
