// edge_counter of commit cf3199d, renamed edge_counter_reference: the reference of tests/logic/tb_akita_logic_compare.sv
`timescale 1ns / 1ps

module edge_counter_reference #(
    parameter int WIDTH = 10
) (
    input  logic             div_clk,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] rise_count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] captured;
    logic [WIDTH-1:0] rise_sampled;
    logic [WIDTH-1:0] rise_captured;

    // div_clk domain, one bit changes per edge
    assign binary_next = binary + 1'b1;

    // reset is released while the dco is stopped, so div_clk is quiet then
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // both synchroniser flops sit on the falling edge of ref_clk, half a period from the divider edge in lock
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            captured <= '0;
        end else begin
            sampled <= gray;
            captured <= sampled;
        end
    end

    // a second chain on the rising edge, one half period before the falling chain samples
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sampled <= '0;
            rise_captured <= '0;
        end else begin
            rise_sampled <= gray;
            rise_captured <= rise_sampled;
        end
    end

    function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] gray_value);
        logic [WIDTH-1:0] value;
        value = gray_value;
        for (int k = 1; k < WIDTH; k++)
            value = value ^ (gray_value >> k);
        return value;
    endfunction

    assign count = binary_of(captured);
    assign rise_count = binary_of(rise_captured);

endmodule
