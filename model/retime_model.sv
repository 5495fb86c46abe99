`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module retime_model (
    input  logic [16:0] d,
    input  logic        clk,
    output logic [16:0] q,
    input  real         vdd,
    input  real         vss
);

    import model_params_pkg::*;

    // the flops power up holding zero, a state the cells can hold too
    initial begin
        q = '0;
        load_model_params();
    end

    // the flops capture on the edge that the block runs measured, falling in the design
    always @(clk) begin
        if ($isunknown(clk))
            model_error($sformatf("retime: clk is unknown at %0.3f ps", $realtime));
        else if (clk === retime_rising) begin
            if ($isunknown(d))
                model_error($sformatf("retime: unknown d (%b) at the capture at %0.3f ps", d, $realtime));
            q <= #(retime_delay_ps) d;
        end
    end

endmodule
