`timescale 1ns / 1ps

module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              run,
    input  logic              hold,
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
    logic signed [25:0] rounded;
    logic signed [25:0] accumulated;
    logic signed [25:0] held;
    logic [15:0]        residue;
    logic [16:0]        residue_sum;
    logic [6:0]         fine_next;
    logic [6:0]         fine_held;
    logic [6:0]         preset_fine;
    logic [22:0]        integrator_next;

    // kp carries 10 fraction bits and ki 16, the integrator 16
    assign proportional = $signed({1'b0, kp}) * code;
    assign step = $signed({1'b0, ki}) * code;

    // shift moves fine and the integrator together by whole codes (band hop, trim ramps)
    assign base = $signed({3'b000, integrator}) + (26'(shift) <<< FRACTION);
    assign sum = base + (26'(proportional) <<< (FRACTION - 10));
    assign rounded = (sum + (26'sd1 <<< (FRACTION - 1))) >>> FRACTION;
    assign accumulated = base + 26'(step);

    // a held integrator's fraction is spread over the cycles by first-order error feedback, so the held
    // loop drifts by at most one code of phase instead of the fraction every cycle. The first held
    // cycle starts from half a code, which is the rounding of the free-running filter.
    assign residue_sum = 17'(base[FRACTION-1:0]) + 17'(residue);
    assign held = (base >>> FRACTION) + $signed({25'd0, residue_sum[FRACTION]});

    assign fine_next = (rounded < 0) ? 7'd0
                     : (rounded > 26'sd127) ? 7'd127
                     : 7'(rounded);

    assign fine_held = (held < 0) ? 7'd0
                     : (held > 26'sd127) ? 7'd127
                     : 7'(held);

    assign integrator_next = (accumulated < 0) ? '0
                           : (accumulated > $signed({3'b000, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                           : 23'(accumulated);

    // round half up, and the top code stays 127
    assign preset_fine = (preset >= INTEGRATOR_MAX) ? 7'd127
                       : 7'((preset + (23'd1 << (FRACTION - 1))) >> FRACTION);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            residue <= 16'h8000;
        else if (run && hold && !load)
            residue <= residue_sum[FRACTION-1:0];
        else
            residue <= 16'h8000;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine <= 7'd64;
            integrator <= INTEGRATOR_RESET;
        end else if (load) begin
            fine <= preset_fine;
            integrator <= (preset > INTEGRATOR_MAX) ? INTEGRATOR_MAX : preset;
        end else if (run && hold) begin
            fine <= fine_held;
        end else if (run) begin
            fine <= fine_next;
            integrator <= integrator_next;
        end
    end

endmodule
