`timescale 1ns / 1fs

module tb_akita_sequence;

    localparam logic [3:0] LOCK = 4'd9;
    localparam logic [3:0] ERROR = 4'd15;
    localparam int BUDGET = 1250;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [16:0]       word = '0;
    logic [2:0]        ratio_p = 3'd5;
    logic [1:0]        ratio_s = 2'd0;
    logic              band_override = 1'b0;
    logic [4:0]        band_value = '0;
    logic              integrator_override = 1'b0;
    logic [22:0]       integrator_value = '0;
    logic              gain_override = 1'b0;
    logic [11:0]       kp_value = '0;
    logic [11:0]       ki_value = '0;
    logic              lock_lost_clear = 1'b0;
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

    akita_logic dut (.*);

    // dco period in ps: fixed part plus band and fine loads, linear in capacitance
    real base_ps = 90.0;
    real band_ps = 13.7;
    real fine_ps = 0.19;
    real drift_ps = 0.0;
    real skew_ps = 0.0;
    int  skew_below = 0;
    real lsb_ps = 8.0;
    real start_ps = 0.0;
    int  ratio = 20;

    real rises [4];
    real falls [4];
    int  pulses = 0;
    real word_phase = 0.0;
    int  wrong_sign = 0;
    int  spent [16];
    real preset_error = 0.0;
    bit  was_preset = 1'b0;
    real ref_rise = 0.0;
    int  cycles = 0;
    int  checks = 0;
    int  failures = 0;
    int  peak = 0;

    always #2 ref_clk = ~ref_clk;

    initial
        for (int k = 0; k < 4; k++) begin
            rises[k] = -1.0e9;
            falls[k] = -1.0e9;
        end

    always @(posedge ref_clk) begin
        ref_rise = $realtime;
        cycles++;
    end

    // dco and divider, div_clk high for one prescaler period (5 dco periods with s nonzero, else 4) as the divider makes it
    initial begin
        int count;
        int width;
        forever begin
            div_clk = 1'b0;
            count = 0;
            width = 0;
            wait (dco_en === 1'b1);
            #(start_ps / 1000.0);
            while (dco_en === 1'b1) begin
                #((base_ps + band_ps * band + fine_ps * (fine + fine_sub / 6.5) + drift_ps + (band < skew_below ? skew_ps : 0.0)) / 1000.0);
                count++;
                if (width > 0) begin
                    width--;
                    if (width == 0) begin
                        div_clk = 1'b0;
                        falls[pulses % 4] = $realtime;
                    end
                end
                if (count == ratio) begin
                    count = 0;
                    div_clk = 1'b1;
                    width = ratio_s == 2'd0 ? 4 : 5;
                    rises[(pulses + 1) % 4] = $realtime;
                    falls[(pulses + 1) % 4] = 1.0e9;
                    pulses++;
                end
            end
        end
    end

    function automatic bit div_level(input real at);
        for (int k = 0; k < 4; k++)
            if (rises[k] <= at && at < falls[k])
                return 1'b1;
        return 1'b0;
    endfunction

    // every tdc tap and the early flop sample the div_clk level a threshold before the reference edge, as the
    // cell's line does, so a pulse that has ended reads as an empty line; the word is retimed on the falling edge
    always @(negedge ref_clk) begin
        logic [15:0] taps;
        for (int k = 0; k < 16; k++)
            taps[k] = div_level(ref_rise - (k - 7.5) * lsb_ps / 1000.0);
        word <= {div_level(ref_rise), taps};
        word_phase = 1.0e9;
        for (int k = 0; k < 4; k++)
            if ($abs(ref_rise - rises[k]) < $abs(word_phase))
                word_phase = ref_rise - rises[k];
    end

    // in pull-in, without a slipped cycle, the detector takes the sign of the divider's phase wherever it lies
    always @(posedge ref_clk) begin
        spent[dut.state]++;
        if (dut.state == 4'd4 && was_preset)
            preset_error = integrator / 65536.0 - target_fine(band);
        was_preset = dut.state == 4'd3;
        if (dut.state == 4'd4 && !dut.slip && $abs(word_phase) > 0.1 && $abs(word_phase) < 1.9
            && (dut.loop_error > 0) != (word_phase > 0.0)) begin
            wrong_sign++;
            if (wrong_sign <= 3)
                $display("pull-in error %0d with the divider %.3f ns early at %.1f ns", dut.loop_error, word_phase,
                         $realtime);
        end
    end

    // lock must follow 32 consumed codes within +-2 while tracking
    initial begin
        logic [3:0] tracked = '0;
        logic       was_locked = 1'b0;
        int         quiet = 0;
        forever begin
            @(posedge ref_clk);
            #0.1;
            if (tracked == 4'd8 || tracked == 4'd9)
                quiet = (code >= -5'sd2 && code <= 5'sd2) ? quiet + 1 : 0;
            else
                quiet = 0;
            if (locked && !was_locked)
                check(quiet >= 32, $sformatf("lock declared after %0d quiet codes", quiet));
            was_locked = locked;
            tracked = state;
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic real true_g();
        return ratio * fine_ps / lsb_ps;
    endfunction

    function automatic real true_step();
        return band_ps / fine_ps;
    endfunction

    // fine code that gives exactly ratio x 250 MHz at a band
    function automatic real target_fine(input int at_band);
        return (4000.0 / ratio - base_ps - band_ps * at_band - drift_ps) / fine_ps;
    endfunction

    task automatic restart(input int p_value, input int s_value, input real phase_ps);
        rst_n = 1'b0;
        ratio_p = 3'(p_value);
        ratio_s = 2'(s_value);
        ratio = 4 * p_value + s_value;
        start_ps = phase_ps;
        drift_ps = 0.0;
        skew_ps = 0.0;
        skew_below = 0;
        wrong_sign = 0;
        for (int k = 0; k < 16; k++)
            spent[k] = 0;
        #10;
        @(negedge ref_clk);
        cycles = 0;
        rst_n = 1'b1;
    endtask

    task automatic wait_lock(output int lock_cycle);
        lock_cycle = -1;
        while (cycles < 2 * BUDGET && state != ERROR) begin
            @(posedge ref_clk);
            #0.1;
            if (locked && lock_cycle < 0) begin
                lock_cycle = cycles;
                break;
            end
        end
    endtask

    task automatic lock_case(input int p_value, input int s_value, input real phase_ps, input string name);
        int   lock_cycle;
        real  g;
        real  g_read;
        real  step_error;
        real  kp_read;
        real  ki_read;
        restart(p_value, s_value, phase_ps);
        wait_lock(lock_cycle);
        g = true_g();
        g_read = trim_g / 2048.0;
        step_error = band_step - true_step();
        kp_read = kp / 1024.0 * g;
        ki_read = ki / 65536.0 * g;
        $display("%s: N %0d lock %0d cycles band %0d fine %0d target %.1f g %.3f read %.3f (%+.1f%%) H %.1f read %0d g.Kp %.4f g.Ki %.5f",
                 name, ratio, lock_cycle, band, fine, target_fine(band), g, g_read, 100.0 * (g_read / g - 1.0),
                 true_step(), band_step, kp_read, ki_read);
        check(lock_cycle > 0 && lock_cycle <= BUDGET, $sformatf("%s: lock at %0d cycles", name, lock_cycle));
        check(error_code == 3'd0, $sformatf("%s: error %0d", name, error_code));
        check($abs(g_read / g - 1.0) <= 0.08, $sformatf("%s: g read %.4f for %.4f", name, g_read, g));
        check($abs(step_error) <= 2.0, $sformatf("%s: H read %0d for %.2f", name, band_step, true_step()));
        check($abs(kp_read / 0.165 - 1.0) <= 0.09 && $abs(ki_read / 0.0025 - 1.0) <= 0.09,
              $sformatf("%s: g.Kp %.4f g.Ki %.5f", name, kp_read, ki_read));
        $display("%s: cycles by state %0d %0d %0d %0d %0d %0d %0d %0d %0d, preset error %.1f", name, spent[0], spent[1],
                 spent[2], spent[3], spent[4], spent[5], spent[6], spent[7], spent[8], preset_error);
        check($abs(preset_error) <= 13.0, $sformatf("%s: integrator preset %.1f codes from the target", name, preset_error));
        check(wrong_sign == 0, $sformatf("%s: %0d pull-in errors against the phase", name, wrong_sign));
        check($abs(target_fine(band) - 64.0) <= 52.0, $sformatf("%s: band %0d leaves fine %.1f", name, band, target_fine(band)));
    endtask

    initial begin
        int lock_cycle;
        int hops;
        int band_before;

        // every ratio at several start phases, g between 0.25 and 0.6
        for (int n = 16; n <= 24; n++) begin
            for (int phase = 0; phase < 4; phase++) begin
                fine_ps = 0.19 + 0.005 * phase;
                band_ps = 72.5 * fine_ps + 0.3 * phase;
                base_ps = 85.0 + 1.3 * phase + 0.37 * n;
                lock_case(n < 20 ? 4 : (n < 24 ? 5 : 6), n < 24 ? n % 4 : 0, 37.0 * phase + 11.0 * n,
                          $sformatf("ratio %0d phase %0d", n, phase));
            end
        end

        // g from 0.11 to 0.67 with the target fraction across a whole fine code
        for (int k = 0; k < 6; k++) begin
            static real gains[6] = '{0.11, 0.2, 0.27, 0.4, 0.61, 0.67};
            for (int fraction = 0; fraction < 4; fraction++) begin
                lsb_ps = 8.0;
                fine_ps = gains[k] * lsb_ps / 20.0;
                band_ps = 73.0 * fine_ps;
                base_ps = 200.0 - band_ps * 16.0 - fine_ps * (60.0 + 0.25 * fraction);
                lock_case(5, 0, 50.0 + 13.0 * fraction, $sformatf("g %.2f fraction %0d", gains[k], fraction));
            end
        end

        // a ratio outside 16 to 24 stops in the error state with the dco off
        base_ps = 85.0;
        fine_ps = 0.2;
        band_ps = 14.6;
        lsb_ps = 8.0;
        restart(6, 1, 10.0);
        repeat (20) @(posedge ref_clk);
        #0.1;
        check(state == ERROR && error_code == 3'd1 && !dco_en && !locked,
              $sformatf("bad ratio: state %0d error %0d dco_en %b", state, error_code, dco_en));

        // a dco slower than the ratio at band 0, then one faster at band 31
        base_ps = 400.0;
        restart(6, 0, 10.0);
        wait_lock(lock_cycle);
        check(state == ERROR && error_code == 3'd2 && !locked && lock_cycle < 0,
              $sformatf("slow dco: state %0d error %0d", state, error_code));
        base_ps = 60.0;
        band_ps = 0.5;
        restart(4, 0, 10.0);
        wait_lock(lock_cycle);
        check(state == ERROR && error_code == 3'd3 && !locked && lock_cycle < 0,
              $sformatf("fast dco: state %0d error %0d", state, error_code));

        // loss of lock from a frequency step, the sticky bit, relock and clear
        base_ps = 85.0;
        band_ps = 14.6;
        lock_case(5, 0, 30.0, "before loss of lock");
        repeat (50) @(posedge ref_clk);
        drift_ps = 2.0;
        repeat (20) @(posedge ref_clk);
        #0.1;
        check(lock_lost && !locked, $sformatf("loss of lock: lock_lost %b locked %b state %0d", lock_lost, locked, state));
        cycles = 0;
        wait_lock(lock_cycle);
        check(lock_cycle > 0 && lock_cycle <= BUDGET && lock_lost,
              $sformatf("relock after loss at %0d cycles, lock_lost %b", lock_cycle, lock_lost));
        @(negedge ref_clk);
        lock_lost_clear = 1'b1;
        @(negedge ref_clk);
        lock_lost_clear = 1'b0;
        check(!lock_lost && locked, "lock_lost_clear");

        // slow drift of the dco across several band steps, lock held through every hop. The bands below the
        // present one are slowed by 4 fine codes, so the first hop's band step differs from the one measured
        // after the trim.
        hops = 0;
        peak = 0;
        band_before = band;
        skew_below = band;
        skew_ps = 4.0 * fine_ps;
        for (int k = 0; k < 90000 && hops < 3; k++) begin
            @(posedge ref_clk);
            drift_ps = drift_ps + 0.0005;
            #0.1;
            // the band-step readings before each hop move the band too, in state HOP
            if (band != band_before && (state == 4'd8 || state == 4'd9))
                hops++;
            band_before = band;
            if (hops > 0 && (code > peak || -code > peak))
                peak = code > 0 ? code : -code;
            if (!locked || lock_lost)
                break;
        end
        $display("drift: %0d hops, peak |e| %0d after the first hop, locked %b lock_lost %b band %0d fine %0d", hops, peak,
                 locked, lock_lost, band, fine);
        check(hops >= 2 && locked && !lock_lost && peak < 8, $sformatf("drift: %0d hops, peak %0d", hops, peak));

        // reset in mid-search and in lock
        lock_case(5, 2, 70.0, "after the drift");
        restart(5, 2, 70.0);
        repeat (300) @(posedge ref_clk);
        lock_case(5, 2, 70.0, "reset in mid-search");

        $display("tb_akita_sequence: %0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
