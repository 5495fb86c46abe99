`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module refbuf_model (
    input  logic ref_in,
    output logic ref_clk,
    input  real  vdd,
    input  real  vss
);

    import model_params_pkg::*;

    initial load_model_params();

    always @(ref_in) begin
        if ($isunknown(ref_in) && $realtime > 0.0)
            model_error($sformatf("refbuf: ref_in is unknown at %0.3f ps", $realtime));
        ref_clk <= #(refbuf_delay_ps) ref_in;
    end

endmodule
