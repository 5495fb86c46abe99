// pi_filter of commit 5dde223, renamed pi_filter_reference: the loop reference of tests/logic/tb_akita_logic_compare.sv instantiates it
`timescale 1ns / 1ps

module pi_filter_reference (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              run,
    input  logic              hold,
    input  logic              dither,
    input  logic signed [8:0] shift,
    input  logic [22:0]       preset,
    input  logic signed [4:0] code,
    input  logic [11:0]       kp,
    input  logic [11:0]       ki,
    output logic [6:0]        fine,
    output logic [22:0]       integrator
);

    localparam int FRACTION = 16;
    localparam logic [22:0] INTEGRATOR_MAX = 23'(127) << FRACTION;
    localparam logic [22:0] INTEGRATOR_RESET = 23'(64) << FRACTION;

    logic signed [17:0] proportional;
    logic signed [17:0] step;
    logic signed [25:0] base;
    logic signed [25:0] sum;
    logic signed [25:0] target;
    logic signed [25:0] accumulated;
    logic signed [25:0] dithered;
    logic [15:0]        residue;
    logic [15:0]        residue_in;
    logic [16:0]        residue_sum;
    logic               held_before;
    logic [6:0]         fine_next;
    logic [6:0]         preset_fine;
    logic [22:0]        integrator_next;

    // kp carries 10 fraction bits and ki 16, the integrator 16
    assign proportional = $signed({1'b0, kp}) * code;
    assign step = $signed({1'b0, ki}) * code;

    // shift moves fine and the integrator together by whole codes (band hop, trim ramps)
    assign base = $signed({3'b000, integrator}) + (26'(shift) <<< FRACTION);
    assign sum = base + (26'(proportional) <<< (FRACTION - 10));
    assign accumulated = base + 26'(step);

    // in lock the filter's fraction is spread over the cycles by first-order error feedback, so the mean
    // fine code follows it. Plain rounding left a dead zone there: with Kp*e under half a code a phase
    // error of two codes was removed by the integral path alone. A held loop (trim ramps, band step
    // readings) spreads the integrator's fraction alone, from half a code in its first cycle. Outside
    // lock and in the first cycle after a load the code is rounded, so calibration readings do not
    // depend on a residue left before them.
    assign target = hold ? base : sum;
    assign residue_in = ((hold && !held_before) || (!hold && !dither)) ? 16'h8000 : residue;
    assign residue_sum = 17'(target[FRACTION-1:0]) + 17'(residue_in);
    assign dithered = (target >>> FRACTION) + $signed({25'd0, residue_sum[FRACTION]});

    assign fine_next = (dithered < 0) ? 7'd0
                     : (dithered > 26'sd127) ? 7'd127
                     : 7'(dithered);

    assign integrator_next = (accumulated < 0) ? '0
                           : (accumulated > $signed({3'b000, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                           : 23'(accumulated);

    // round half up, and the top code stays 127
    assign preset_fine = (preset >= INTEGRATOR_MAX) ? 7'd127
                       : 7'((preset + (23'd1 << (FRACTION - 1))) >> FRACTION);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 16'h8000;
            held_before <= 1'b0;
        end else if (run && !load) begin
            residue <= residue_sum[FRACTION-1:0];
            held_before <= hold;
        end else begin
            residue <= 16'h8000;
            held_before <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine <= 7'd64;
            integrator <= INTEGRATOR_RESET;
        end else if (load) begin
            fine <= preset_fine;
            integrator <= (preset > INTEGRATOR_MAX) ? INTEGRATOR_MAX : preset;
        end else if (run && hold) begin
            fine <= fine_next;
        end else if (run) begin
            fine <= fine_next;
            integrator <= integrator_next;
        end
    end

endmodule
