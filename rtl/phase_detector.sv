`timescale 1ns / 1ps

module phase_detector #(
    parameter int WIDTH = 10
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [15:0]       therm,
    input  logic              early,
    input  logic [WIDTH-1:0]  div_count,
    input  logic              rebase,
    input  logic              extend,
    output logic signed [4:0] code,
    output logic signed [4:0] error,
    output logic              saturated,
    output logic              slip
);

    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] baseline;
    logic [WIDTH-1:0] offset;
    logic [WIDTH-1:0] lag;
    logic             ahead;

    tdc_decode decode (
        .therm (therm),
        .early (early),
        .code  (code)
    );

    assign saturated = therm == 16'h0000 || therm == 16'hffff;

    // reference edges less divider edges, constant while no cycle slips
    assign offset = ref_count - div_count;
    assign lag = offset - baseline;
    assign slip = lag != '0;
    assign ahead = lag[WIDTH-1];

    // a divider that has lost cycles is late (and a gained one early) however the tdc wraps
    always_comb begin
        if (extend && slip)
            error = ahead ? 5'sd8 : -5'sd8;
        else
            error = code;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            baseline <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
            if (rebase)
                baseline <= offset;
        end
    end

endmodule
