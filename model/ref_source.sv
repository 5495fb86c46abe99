`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module ref_source (
    input  real  period_ps,
    input  real  phase_ps,
    output logic clk
);

    realtime nominal;
    realtime next_rise;

    // rising edge k is placed at k periods plus the phase read when edge k is scheduled,
    // so a phase change moves the next edge and the ones after it
    initial begin
        clk = 1'b0;
        wait (period_ps > 0.0);
        nominal = $realtime + period_ps;
        forever begin
            next_rise = nominal + phase_ps;
            if (next_rise > $realtime)
                #(next_rise - $realtime);
            clk = 1'b1;
            #(period_ps / 2.0);
            clk = 1'b0;
            nominal = nominal + period_ps;
        end
    end

endmodule
