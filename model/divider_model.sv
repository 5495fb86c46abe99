`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module divider_model (
    input  logic       in,
    input  logic [2:0] p,
    input  logic [1:0] s,
    output logic       div_clk,
    input  real        vdd,
    input  real        vss
);

    import model_params_pkg::*;

    int remaining;
    int high_left;
    int ratio;
    bit ratio_bad;

    // p and s are loaded at the edge that ends a count, as the swallow counters do
    task automatic load_ratio();
        if ($isunknown(p) || $isunknown(s)) begin
            if (!ratio_bad)
                model_error($sformatf("divider: unknown ratio p %b s %b at %0.3f ps", p, s, $realtime));
            ratio_bad = 1'b1;
            return;
        end
        if (p < 3'd4 || p > 3'd6 || 4 * int'(p) + int'(s) > 24) begin
            if (!ratio_bad)
                model_error($sformatf("divider: p %0d s %0d (N = %0d) is outside P 4 to 6, S 0 to 3, N 16 to 24 at %0.3f ps",
                                      p, s, 4 * int'(p) + int'(s), $realtime));
            ratio_bad = 1'b1;
        end else
            ratio_bad = 1'b0;

        // an illegal ratio is still counted, down to the shortest count the prescaler can make
        ratio = 4 * int'(p) + int'(s);
        if (ratio < 8)
            ratio = 8;
        remaining = ratio;
    endtask

    initial begin
        div_clk = 1'b0;
        remaining = 0;
        high_left = 0;
        ratio = 0;
        ratio_bad = 1'b0;
        load_model_params();
    end

    always @(in)
        if ($isunknown(in) && $realtime > 0.0)
            model_error($sformatf("divider: in is unknown at %0.3f ps", $realtime));

    // div_clk stays high for one prescaler period, 5 input cycles when S is loaded nonzero, else 4
    always @(posedge in) begin
        if (high_left > 0) begin
            high_left--;
            if (high_left == 0)
                div_clk <= #(divider_delay_ps) 1'b0;
        end

        if (remaining == 0)
            load_ratio();
        if (remaining > 0) begin
            remaining--;
            if (remaining == 0) begin
                div_clk <= #(divider_delay_ps) 1'b1;
                load_ratio();
                high_left = s === 2'd0 ? 4 : 5;
            end
        end
    end

endmodule
