`timescale 1ns / 1ps

module edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             div_clk,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] count_gray,
    output logic [WIDTH-1:0] rise_gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray_inverted;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] captured;
    logic [WIDTH-1:0] rise_sampled;
    logic [WIDTH-1:0] rise_captured_inverted;

    // div_clk domain, one bit changes per edge. The Gray register and the second rising-edge flop hold
    // their bits inverted, which spares the inverter the kit's inverted-output flops need between two flops.
    assign binary_next = binary + 1'b1;

    // reset is released while the dco is stopped, so div_clk is quiet then
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray_inverted <= '1;
        end else begin
            binary <= binary_next;
            gray_inverted <= ~(binary_next ^ (binary_next >> 1));
        end
    end

    // both synchroniser flops sit on the falling edge of ref_clk, half a period from the divider edge in lock
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            captured <= '0;
        end else begin
            sampled <= ~gray_inverted;
            captured <= sampled;
        end
    end

    // a second chain on the rising edge, one half period before the falling chain samples
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sampled <= '0;
            rise_captured_inverted <= '1;
        end else begin
            rise_sampled <= ~gray_inverted;
            rise_captured_inverted <= ~rise_sampled;
        end
    end

    // Each binary bit is the parity of the Gray bits above it. The falling-edge count reaches the filter
    // within half a period, so the parities are formed as a prefix tree, log2(WIDTH) gates deep, rather
    // than as a chain down from the top bit.
    function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] gray_value);
        logic [WIDTH-1:0] value;
        value = gray_value;
        for (int span = 1; span < WIDTH; span = span * 2)
            value = value ^ (value >> span);
        return value;
    endfunction

    // the detector compares the counts in Gray code, where equality needs no conversion
    assign count = binary_of(captured);
    assign count_gray = captured;
    assign rise_gray = ~rise_captured_inverted;

endmodule
