`timescale 1ns / 1ps

module lock_detect #(
    parameter int SETTLED = 32,
    parameter int CLIPPED = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic signed [4:0] code,
    input  logic              saturated,
    input  logic              slip,
    output logic              locked,
    output logic              fault
);

    logic [5:0] quiet;
    logic [2:0] clipped;

    // four saturated words in a row or one slipped cycle
    assign fault = enable && (slip || (saturated && clipped == 3'(CLIPPED - 1)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= '0;
            clipped <= '0;
            locked <= 1'b0;
        end else if (!enable || fault) begin
            quiet <= '0;
            clipped <= '0;
            locked <= 1'b0;
        end else begin
            clipped <= saturated ? clipped + 1'b1 : '0;
            if (code >= -5'sd2 && code <= 5'sd2) begin
                if (quiet != 6'(SETTLED - 1))
                    quiet <= quiet + 1'b1;
                else
                    locked <= 1'b1;
            end else if (!locked) begin
                quiet <= '0;
            end
        end
    end

endmodule
