`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module outdrv_model (
    input  logic in,
    output logic out,
    input  real  vdd,
    input  real  vss
);

    import model_params_pkg::*;

    initial load_model_params();

    always @(in) begin
        if ($isunknown(in) && $realtime > 0.0)
            model_error($sformatf("outdrv: in is unknown at %0.3f ps", $realtime));
        out <= #(outdrv_delay_ps) in;
    end

endmodule
