`timescale 1ns / 1ps

module tdc_decode (
    input  logic [15:0]       therm,
    input  logic              early,
    output logic signed [4:0] code
);

    logic [4:0] ones;
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];

    // A count of ones ignores the order of the bits, so a bubble at the edge does not move the code. It is
    // summed as a balanced tree, four adders deep, since the word arrives half a period before the filter's edge.
    always_comb begin
        for (int k = 0; k < 8; k++)
            pairs[k] = {1'b0, therm[2 * k]} + {1'b0, therm[2 * k + 1]};
        for (int k = 0; k < 4; k++)
            quads[k] = {1'b0, pairs[2 * k]} + {1'b0, pairs[2 * k + 1]};
        for (int k = 0; k < 2; k++)
            octets[k] = {1'b0, quads[2 * k]} + {1'b0, quads[2 * k + 1]};
        ones = {1'b0, octets[0]} + {1'b0, octets[1]};
    end

    // a full or empty line carries no sign, so it is taken from the early flop
    always_comb begin
        if (ones == 5'd0 || ones == 5'd16)
            code = early ? 5'sd8 : -5'sd8;
        else
            code = $signed(ones) - 5'sd8;
    end

endmodule
