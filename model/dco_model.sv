`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module dco_model (
    input  logic [4:0] band,
    input  logic [6:0] fine,
    input  logic [3:0] fine_sub,
    input  logic       en,
    output logic       clk,
    output logic       div,
    input  real        vdd,
    input  real        vss,
    input  real        temp
);

    import model_params_pkg::*;

    real        period_ps;
    bit         code_bad;
    int         range_state;
    logic [4:0] last_band;
    logic [6:0] last_fine;
    logic [3:0] last_sub;
    real        last_vdd;
    real        last_temp;

    // the period is worked out again only when a code, the supply or the temperature has moved
    task automatic refresh_period();
        if (band !== last_band || fine !== last_fine || fine_sub !== last_sub || vdd != last_vdd || temp != last_temp)
            update_period();
    endtask

    task automatic update_period();
        real candidate_ps;
        real frequency_hz;
        int  state;

        last_band = band;
        last_fine = fine;
        last_sub = fine_sub;
        last_vdd = vdd;
        last_temp = temp;
        if ($isunknown(band) || $isunknown(fine) || $isunknown(fine_sub)) begin
            if (!code_bad)
                model_error($sformatf("dco: unknown code band %b fine %b fine_sub %b at %0.3f ps, period held at %0.3f ps",
                                      band, fine, fine_sub, $realtime, period_ps));
            code_bad = 1'b1;
            return;
        end
        code_bad = 1'b0;

        candidate_ps = dco_period_ps(int'(band), int'(fine), int'(fine_sub), vdd, temp);
        frequency_hz = candidate_ps > 0.0 ? 1.0e12 / candidate_ps : 0.0;
        if (candidate_ps > 0.0)
            period_ps = candidate_ps;
        // reported once on leaving the fitted range at either end
        state = frequency_hz < fit_fmin_hz ? 1 : frequency_hz > fit_fmax_hz ? 2 : 0;
        if (state != 0 && state != range_state)
            model_error($sformatf("dco: %0.4f GHz at band %0d fine %0d fine_sub %0d, vdd %0.4f V, %0.1f degC at %0.3f ps is outside the fit's %0.4f to %0.4f GHz",
                                  frequency_hz * 1.0e-9, band, fine, fine_sub, vdd, temp, $realtime,
                                  fit_fmin_hz * 1.0e-9, fit_fmax_hz * 1.0e-9));
        range_state = state;
    endtask

    always @(en)
        if ($isunknown(en) && $realtime > 0.0)
            model_error($sformatf("dco: en is unknown at %0.3f ps", $realtime));

    // a stopped ring holds clk and div low, and a rising edge due after en falls is not given
    initial begin
        clk = 1'b0;
        div = 1'b0;
        period_ps = 0.0;
        code_bad = 1'b0;
        range_state = 0;
        load_model_params();

        forever begin
            wait (en === 1'b1);
            update_period();
            if (period_ps <= 0.0) begin
                @(band or fine or fine_sub or en or vdd or temp);
                continue;
            end
            #(dco_start_cycles * period_ps);

            while (en === 1'b1) begin
                clk = ~clk;
                div = clk;
                refresh_period();
                #(period_ps / 2.0);
            end
            clk = 1'b0;
            div = 1'b0;
            range_state = 0;
        end
    end

endmodule
