`timescale 1ns / 1ps

module phase_detector #(
    parameter int WIDTH = 10
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [15:0]       therm,
    input  logic              early,
    input  logic [WIDTH-1:0]  div_count,
    input  logic [WIDTH-1:0]  div_gray,
    input  logic [WIDTH-1:0]  rise_gray,
    input  logic              rebase,
    input  logic              extend,
    output logic signed [4:0] code,
    output logic signed [4:0] error,
    output logic              saturated,
    output logic              slip
);

    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] ref_gray;
    logic [WIDTH-1:0] offset;
    logic             ahead;
    logic             late;
    logic             reversed;
    logic             window;
    logic             was_window;

    tdc_decode decode (
        .therm (therm),
        .early (early),
        .code  (code)
    );

    assign saturated = therm == 16'h0000 || therm == 16'hffff;

    // reference edges less divider edges, zero while no cycle slips. The reference edges are counted from the
    // baseline, so a rebase sets the count to the divider count of the next edge. The falling-edge count
    // arrives within half a period of the filter's edge, so slip and late compare Gray codes, which skips
    // the conversion, and only the sign takes the binary difference.
    assign ref_gray = ref_count ^ (ref_count >> 1);
    assign offset = ref_count - div_count;
    assign slip = ref_gray != div_gray;
    assign ahead = offset[WIDTH-1];

    // a divider edge between a reference edge and the falling edge after it, so the divider is late
    assign late = div_gray != rise_gray;

    // ones at the top of the line only are the falling edge of the divider pulse, a pulse width after its rising edge
    assign reversed = !therm[0] && therm[15];
    assign window = !saturated && !reversed;

    // a divider that has lost cycles is late (and a gained one early) however the tdc wraps. The counts describe
    // the edge before the word's, so an empty line right after a word in the window keeps its code (late).
    always_comb begin
        if (extend && slip)
            error = ahead ? 5'sd8 : -5'sd8;
        else if (extend && reversed)
            error = 5'sd8;
        else if (extend && therm == 16'h0000 && !was_window)
            error = late ? -5'sd8 : 5'sd8;
        else
            error = code;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            was_window <= 1'b0;
        end else begin
            ref_count <= (rebase ? div_count : ref_count) + 1'b1;
            was_window <= window;
        end
    end

endmodule
