`timescale 1ns / 1ps

module tb_akita_override;

    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] TRACK = 4'd8;
    localparam logic [3:0] LOCK = 4'd9;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n;
    logic [16:0]       word;
    logic [2:0]        ratio_p;
    logic [1:0]        ratio_s;
    logic              band_override;
    logic [4:0]        band_value;
    logic              integrator_override;
    logic [22:0]       integrator_value;
    logic              gain_override;
    logic [11:0]       kp_value;
    logic [11:0]       ki_value;
    logic              lock_lost_clear;
    logic [4:0]        band;
    logic [6:0]        fine;
    logic [3:0]        fine_sub;
    logic              dco_en;
    logic [2:0]        p;
    logic [1:0]        s;
    logic [3:0]        state;
    logic              locked;
    logic              lock_lost;
    logic [2:0]        error_code;
    logic signed [4:0] code;
    logic              early;
    logic [22:0]       integrator;
    logic [11:0]       kp;
    logic [11:0]       ki;
    logic [11:0]       trim_g;
    logic [7:0]        band_step;

    logic [15:0]       probe_therm;
    logic              probe_early;
    logic signed [4:0] probe_code;

    int checks = 0;
    int failures = 0;

    real model_integrator;
    real model_target;

    akita_logic dut (.*);

    tdc_decode probe (
        .therm (probe_therm),
        .early (probe_early),
        .code  (probe_code)
    );

    always #2 ref_clk = ~ref_clk;

    // a divider running at the reference rate, so no cycle slips, whose first edge comes 2.5 ns after the
    // edge that follows dco_en, beyond the falling edge, as a slow start-up would place it; a reset stops
    // it at once, since dco_en can be low for less than a period
    always @(negedge rst_n)
        disable divider;

    always begin : divider
        div_clk = 1'b0;
        wait (dco_en === 1'b1);
        @(posedge ref_clk);
        #2.5;
        while (dco_en === 1'b1) begin
            div_clk = 1'b1;
            #2 div_clk = 1'b0;
            #2;
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [15:0] thermometer(input int ones);
        logic [15:0] bits = '0;
        for (int k = 0; k < ones; k++)
            bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic int expected_code(input int ones, input bit early_bit);
        if (ones == 0 || ones == 16)
            return early_bit ? 8 : -8;
        return ones - 8;
    endfunction

    // word for a code inside the range, with early as the arbiter would read it
    function automatic logic [16:0] word_for(input int value);
        if (value >= 8)
            return {1'b1, 16'hffff};
        if (value <= -8)
            return {1'b0, 16'h0000};
        return {value >= 0 ? 1'b1 : 1'b0, thermometer(value + 8)};
    endfunction

    // $isunknown misreads some concatenations in Icarus, so the reduction is used instead
    function automatic bit known(input logic [63:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    function automatic int clamp(input int value, input int low, input int high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic int round_half_up(input real value);
        return $rtoi($floor(value + 0.5));
    endfunction

    // the word changes on the falling edge, as the retiming flops deliver it
    task automatic present(input logic [16:0] next_word);
        @(negedge ref_clk);
        word = next_word;
    endtask

    // the code the DCO sees, fine and the sub-LSB bank of 6.5 units a code
    function automatic real effective();
        return fine + fine_sub / 6.5;
    endfunction

    // the filter's sum before the integrator moves, on the error of the bank's states: the code plus half
    // a code, with the levels of -1/2 and +1/2 halved. The bank's error feedback swings about 3 units
    // round it, and at either end of the fine range the bank can carry the sum 16.25 units past fine.
    task automatic model_step(input int value);
        real error;

        error = value + 0.5;
        if (value == 0 || value == -1)
            error = error / 2.0;
        model_target = model_integrator + (kp_value / 1024.0) * error;
        if (model_target < 0.0)
            model_target = 0.0;
        if (model_target > 127.0 + 16.25 / 6.5)
            model_target = 127.0 + 16.25 / 6.5;
        model_integrator = model_integrator + (ki_value / 65536.0) * error;
        if (model_integrator < 0.0)
            model_integrator = 0.0;
        if (model_integrator > 127.0)
            model_integrator = 127.0;
    endtask

    task automatic tracked_cycle(input int value, input string what);
        present(word_for(value));
        @(posedge ref_clk);
        model_step(value);
        #0.1;
        check($abs(effective() - model_target) <= 4.0 / 6.5,
              $sformatf("%s: fine %0d sub %0d, model %.4f", what, fine, fine_sub, model_target));
        check(integrator == 23'($rtoi(model_integrator * 65536.0)),
              $sformatf("%s: integrator %0d, model %.7f", what, integrator, model_integrator));
        check(code == value, $sformatf("%s: code %0d, expected %0d", what, code, value));
        check(dco_en && (state == TRACK || state == LOCK) && kp == kp_value && ki == ki_value,
              $sformatf("%s: dco_en %b state %0d kp %0d ki %0d", what, dco_en, state, kp, ki));
    endtask

    // a still integrator at a fraction of a code, with codes 0 and -1 in turn as in lock: fine stays, the
    // bank stays clear of its ends, and the mean code over 256 cycles is the integrator's within the
    // feedback's end terms
    task automatic settled(input real fraction);
        real    total;
        int     fine_first;
        int     sub_low;
        int     sub_high;
        string  what;

        what = $sformatf("settled at %.2f", fraction);
        start_from(70.0 + fraction, 676, 0);
        held_edge(0);
        for (int n = 0; n < 4; n++)
            tracked_cycle(-(n % 2), what);
        fine_first = fine;
        total = 0.0;
        sub_low = 15;
        sub_high = 0;
        for (int n = 0; n < 256; n++) begin
            tracked_cycle(-(n % 2), what);
            check(fine == fine_first, $sformatf("%s: fine moved from %0d to %0d", what, fine_first, fine));
            total += effective();
            sub_low = fine_sub < sub_low ? fine_sub : sub_low;
            sub_high = fine_sub > sub_high ? fine_sub : sub_high;
        end
        check($abs(total / 256.0 - (70.0 + fraction)) <= 0.005,
              $sformatf("%s: mean code %.5f", what, total / 256.0));
        check(sub_low >= 1 && sub_high <= 14 && sub_high > sub_low,
              $sformatf("%s: bank from %0d to %0d", what, sub_low, sub_high));
        $display("%s: fine %0d, bank %0d to %0d, mean code %.5f", what, fine_first, sub_low, sub_high,
                 total / 256.0);
    endtask

    task automatic start_from(input real preset_value, input int kp_code, input int ki_code);
        rst_n = 1'b0;
        kp_value = 12'(kp_code);
        ki_value = 12'(ki_code);
        band_override = 1'b1;
        integrator_override = 1'b1;
        gain_override = 1'b1;
        lock_lost_clear = 1'b0;
        band_value = 5'd19;
        ratio_p = 3'd4;
        ratio_s = 2'd2;
        integrator_value = 23'($rtoi(preset_value * 65536.0));
        word = word_for(0);
        #1;
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(posedge ref_clk);
        model_integrator = integrator_value / 65536.0;
    endtask

    task automatic held_edge(input int value);
        present(word_for(value));
        @(posedge ref_clk);
    endtask

    initial begin
        real preset_value;
        real code_before;

        // reset with every input unknown
        rst_n = 1'b1;
        {word, ratio_p, ratio_s, band_override, band_value, integrator_override, integrator_value} = 'x;
        {gain_override, kp_value, ki_value, lock_lost_clear} = 'x;
        #1 rst_n = 1'b0;
        #1;
        check(known({band, fine, fine_sub, dco_en, p, s, state, locked, lock_lost, error_code, code, early,
                     integrator, trim_g, band_step}),
              "an output is unknown in reset");
        check(band == 5'd16 && fine == 7'd64 && fine_sub == 4'd0 && dco_en == 1'b0 && p == 3'd5 && s == 2'd0,
              $sformatf("reset values band %0d fine %0d dco_en %b p %0d s %0d", band, fine, dco_en, p, s));
        check(state == 4'd0 && integrator == 23'(64 << 16) && error_code == 3'd0 && !locked && !lock_lost,
              "reset state or integrator");
        repeat (3) @(posedge ref_clk);
        #0.1;
        check(known({band, fine, dco_en, p, s, state, locked, lock_lost, error_code, code, early, integrator,
                     trim_g, band_step}),
              "an output is unknown after clocks in reset");

        // decoder, every count with both early values, and a swapped pair at the edge
        for (int ones = 0; ones <= 16; ones++) begin
            for (int early_bit = 0; early_bit < 2; early_bit++) begin
                probe_therm = thermometer(ones);
                probe_early = 1'(early_bit);
                #0.1;
                check(probe_code == expected_code(ones, early_bit),
                      $sformatf("decode %0d ones early %0d gives %0d", ones, early_bit, probe_code));
                if (ones >= 1 && ones <= 15) begin
                    probe_therm[ones - 1] = 1'b0;
                    probe_therm[ones] = 1'b1;
                    #0.1;
                    check(probe_code == expected_code(ones, early_bit),
                          $sformatf("bubble at %0d ones gives %0d", ones, probe_code));
                end
            end
        end

        // a single flipped bit moves the code by one at most
        for (int ones = 2; ones <= 14; ones++) begin
            probe_therm = thermometer(ones);
            probe_therm[ones - 2] = 1'b0;
            probe_early = 1'b1;
            #0.1;
            check(probe_code == ones - 9, $sformatf("lost bit at %0d ones gives %0d", ones, probe_code));
        end

        // preset load, then one held edge
        preset_value = 64.0 + 26614.0 / 65536.0;
        start_from(preset_value, 676, 655);
        #0.1;
        check(state == START && dco_en == 1'b1, "start state after the preset load");
        check(integrator == 23'(64 * 65536 + 26614), $sformatf("preset integrator %0d", integrator));
        check(fine == 7'd64 && band == 5'd19 && p == 3'd4 && s == 2'd2, "preset outputs");
        held_edge(8);
        #0.1;
        check(state == TRACK && fine == 7'd64 && fine_sub == 4'd0 && integrator == 23'(64 * 65536 + 26614),
              "the filter moved on the held edge");

        // step of e = +3, then -3, against the model
        for (int n = 0; n < 20; n++)
            tracked_cycle(3, $sformatf("step +3 cycle %0d", n));
        for (int n = 0; n < 20; n++)
            tracked_cycle(-3, $sformatf("step -3 cycle %0d", n));

        // sign and latency: the word seen at an edge moves fine at that edge
        for (int n = 0; n < 4; n++)
            tracked_cycle(0, "settle");
        code_before = effective();
        present(word_for(5));
        @(posedge ref_clk);
        #0.1;
        check(effective() > code_before + 2.0,
              $sformatf("positive code did not raise the code (%.3f to %.3f)", code_before, effective()));
        model_step(5);
        code_before = effective();
        present(word_for(-5));
        @(posedge ref_clk);
        #0.1;
        check(effective() < code_before - 2.0,
              $sformatf("negative code did not lower the code (%.3f to %.3f)", code_before, effective()));
        model_step(-5);

        // the bank in lock at fractions near either end of a code and in the middle
        settled(0.02);
        settled(0.5);
        settled(0.98);

        // rounding of a half code goes up
        start_from(64.5, 676, 655);
        #0.1;
        check(fine == 7'd65, $sformatf("preset 64.5 gives fine %0d", fine));
        start_from(64.5 - 1.0 / 65536.0, 676, 655);
        #0.1;
        check(fine == 7'd64, $sformatf("preset just under 64.5 gives fine %0d", fine));

        // lock after 32 quiet codes, with the slip baseline taken once the divider has started
        start_from(64.0, 676, 655);
        for (int n = 0; n < 64; n++)
            held_edge(0);
        #0.1;
        check(locked && !lock_lost && state == 4'd9, $sformatf("lock with presets: locked %b state %0d", locked, state));

        // saturation at both ends with the largest gains
        start_from(120.0, 4095, 4095);
        held_edge(0);
        for (int n = 0; n < 20; n++)
            tracked_cycle(8, $sformatf("high saturation cycle %0d", n));
        check(fine == 7'd127 && integrator == 23'(127 << 16),
              $sformatf("high saturation fine %0d integrator %0d", fine, integrator));
        tracked_cycle(-1, "leaving high saturation");
        start_from(6.0, 4095, 4095);
        held_edge(0);
        for (int n = 0; n < 20; n++)
            tracked_cycle(-8, $sformatf("low saturation cycle %0d", n));
        check(fine == 7'd0 && integrator == 23'd0,
              $sformatf("low saturation fine %0d integrator %0d", fine, integrator));

        // a full line read after the reference saturates with the sign of early
        start_from(64.0, 676, 655);
        held_edge(0);
        present({1'b0, 16'hffff});
        @(posedge ref_clk);
        #0.1;
        check(code == -5'sd8 && $abs(effective() - (64.0 - 7.5 * 676.0 / 1024.0)) <= 4.0 / 6.5,
              $sformatf("full line, late edge: code %0d fine %0d sub %0d", code, fine, fine_sub));

        // a second reset mid-run
        present(word_for(4));
        #0.5 rst_n = 1'b0;
        #0.1;
        check(known({band, fine, fine_sub, dco_en, state, integrator}) && dco_en == 1'b0 && fine == 7'd64
              && fine_sub == 4'd0,
              "reset mid-run");

        $display("tb_akita_override: %0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
