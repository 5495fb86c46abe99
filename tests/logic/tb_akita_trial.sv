`timescale 1ns / 1ps

module tb_akita_trial;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    integer seed = 1;
    int stride = 1;
    int checks = 0;
    int failures = 0;

    akita_logic core (
        .ref_clk(ref_clk), .div_clk(1'b0), .rst_n(rst_n), .word(17'd0), .ratio_p(3'd5), .ratio_s(2'd0),
        .band_override(1'b0), .band_value(5'd16), .integrator_override(1'b0), .integrator_value(23'd0),
        .gain_override(1'b0), .kp_value(12'd0), .ki_value(12'd0), .lock_lost_clear(1'b0),
        .band(), .fine(), .dco_en(), .p(), .s(), .state(), .locked(), .lock_lost(), .error_code(), .code(),
        .early(), .integrator(), .kp(), .ki(), .trim_g(), .band_step());

    always #2 ref_clk = ~ref_clk;

    // the parallel form that the serial sum replaced
    function automatic logic [7:0] expected(input int spread, input int inverse);
        int codes;
        codes = (spread * 77 * inverse + 512) >> 10;
        return (codes < 33) ? 8'd33 : (codes < 64) ? 8'(codes) : 8'd64;
    endfunction

    task automatic check(input logic [7:0] value, input logic [7:0] wanted, input string label);
        checks++;
        if (value !== wanted) begin
            failures++;
            if (failures <= 10)
                $display("%s: trial %0d, expected %0d", label, value, wanted);
        end
    endtask

    // state, timer, spread and 1/g forced. In pull-in the ten bits come from the inverse register, in GAIN
    // from the quotient as the divider shifts them in, one a cycle from timer 1.
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("stride=%d", stride));
        #5 rst_n = 1'b1;
        for (int spread = 0; spread < 64; spread++)
            for (int inverse = 0; inverse < 1024; inverse += stride) begin
                @(negedge ref_clk);
                force core.spread_kept = 6'(spread);
                force core.state = (inverse % 2 == 0) ? 4'd4 : 4'd6;
                force core.inverse = {10'(inverse), 6'($random(seed))};
                for (int timer = 1; timer <= 11; timer++) begin
                    force core.timer = 10'(timer);
                    force core.quotient = 24'(inverse >> (10 - timer));
                    @(negedge ref_clk);
                end
                check(core.trial, expected(spread, inverse), $sformatf("spread %0d, 1/g %0d", spread, inverse));
            end

        // a saturated quotient ends GAIN in its first cycle, with 1/g of all ones
        for (int spread = 0; spread < 64; spread++) begin
            @(negedge ref_clk);
            force core.spread_kept = 6'(spread);
            force core.state = 4'd6;
            force core.timer = 10'd0;
            #1 check(core.trial, expected(spread, 1023), $sformatf("saturated, spread %0d", spread));
        end

        $display("%0d checks", checks);
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
