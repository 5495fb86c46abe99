`timescale 1ps / 1fs

module logic_bench;

    import model_params_pkg::*;

    localparam logic [3:0] STATE_IDLE = 4'd0;
    localparam logic [3:0] STATE_SEARCH = 4'd2;
    localparam logic [3:0] STATE_TRACK = 4'd8;
    localparam logic [3:0] STATE_LOCK = 4'd9;
    localparam logic [3:0] STATE_ERROR = 4'd15;

    localparam real REF_PERIOD_PS = 4000.0;
    localparam real LOCK_LIMIT_US = 5.0;
    localparam int  LOCK_WAIT = 1500;
    localparam int  FINE_LOW = 64 - 52;
    localparam int  FINE_HIGH = 64 + 52;
    localparam int  HELD_CYCLES = 32;
    localparam int  BANK_CYCLES = 512;
    // one unit of the sub-LSB bank's error feedback in its own fraction bits, and the largest error
    // left by the quantizer alone, three quarters of a unit with the dither
    localparam int  BANK_UNIT = 2048;
    localparam int  BANK_ERROR_FREE = 1536;
    localparam int  HOLD_CYCLES = 200;
    localparam int  HOLD_SETTLE = 4;
    localparam real DT_TOLERANCE_PS = 0.5;
    localparam int  SLIP_WINDOW = 16;
    localparam int  LOSS_WINDOW = 16;
    localparam int  ERROR_HOLD = 64;
    localparam int  HOP_WINDOW = 32;
    // the filter's window on the integrator above fine, 2.5 to 12.5 units of the bank, and in its own
    // fraction bits; the swing case must see the integrator within this much of both ends
    localparam real WINDOW_LOW_UNITS = 2.5;
    localparam real WINDOW_HIGH_UNITS = 12.5;
    localparam int  WINDOW_LOW_CODE = 25206;
    localparam real SWING_COVER_UNITS = 0.1;

    // the register block has no delays, so the bus clock runs far above its 250 MHz rating and a
    // write ends long before the next reference edge
    localparam real BUS_HALF_PS = 10.0;

    // outputs are read this long after each ref_clk edge, once the logic has updated
    localparam real SAMPLE_PS = 1.0;

    // the generator waits this long after a rising edge before it places the falling edge,
    // so the follower has moved the next rising edge by then
    localparam real FOLLOW_SETTLE_PS = 600.0;

    logic        ref_in;
    logic        rst_n;
    logic        bus_clk;
    logic        bus_rst_n;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    real         vdd;
    real         temp;
    logic        tdc_check_range;

    logic        clk_out;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic [3:0]  fine_sub;
    logic        dco_en;
    logic [2:0]  p;
    logic [1:0]  s;
    logic [3:0]  state;
    logic        locked;
    logic        lock_lost;
    logic [2:0]  error_code;
    logic [4:0]  code;
    logic        early;
    logic [22:0] integrator;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [11:0] trim_g;
    logic [7:0]  band_step;
    logic        ref_clk;
    logic        div_clk;
    logic        dco_clk;
    real         ref_rise_ps;
    real         div_rise_ps;
    real         dco_rise_ps;
    real         edge_offset_ps;
    int          model_errors;

    akita_model_top dut (
        .ref_in              (ref_in),
        .rst_n               (rst_n),
        .bus_clk             (bus_clk),
        .bus_rst_n           (bus_rst_n),
        .psel                (psel),
        .penable             (penable),
        .pwrite              (pwrite),
        .paddr               (paddr),
        .pwdata              (pwdata),
        .prdata              (prdata),
        .pready              (pready),
        .pslverr             (pslverr),
        .vdd                 (vdd),
        .temp                (temp),
        .tdc_check_range     (tdc_check_range),
        .clk_out             (clk_out),
        .band                (band),
        .fine                (fine),
        .fine_sub            (fine_sub),
        .dco_en              (dco_en),
        .p                   (p),
        .s                   (s),
        .state               (state),
        .locked              (locked),
        .lock_lost           (lock_lost),
        .error_code          (error_code),
        .code                (code),
        .early               (early),
        .integrator          (integrator),
        .kp                  (kp),
        .ki                  (ki),
        .trim_g              (trim_g),
        .band_step           (band_step),
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .dco_clk             (dco_clk),
        .ref_rise_ps         (ref_rise_ps),
        .div_rise_ps         (div_rise_ps),
        .dco_rise_ps         (dco_rise_ps),
        .edge_offset_ps      (edge_offset_ps),
        .model_errors        (model_errors)
    );

    // reference source

    real     ref_period;
    realtime next_rise;
    realtime last_rise;
    real     pending_shift;
    bit      insert_pending;
    bit      drop_pending;
    bit      inserted_edge;
    bit      source_on;

    initial begin : reference
        real span;

        ref_in = 1'b0;
        wait (source_on);
        forever begin
            if (next_rise > $realtime)
                #(next_rise - $realtime);
            ref_in = 1'b1;
            last_rise = $realtime;
            next_rise = last_rise + ref_period + pending_shift;
            pending_shift = 0.0;
            #(FOLLOW_SETTLE_PS);
            span = next_rise - last_rise;
            if (insert_pending) begin
                // one extra rising edge halfway, so the reference gains a whole cycle
                insert_pending = 1'b0;
                #(span / 4.0 - FOLLOW_SETTLE_PS);
                ref_in = 1'b0;
                #(span / 4.0);
                inserted_edge = 1'b1;
                ref_in = 1'b1;
                #(span / 4.0);
                ref_in = 1'b0;
                inserted_edge = 1'b0;
            end else begin
                if (drop_pending) begin
                    drop_pending = 1'b0;
                    next_rise = next_rise + span;
                end
                #((next_rise - last_rise) / 2.0 - FOLLOW_SETTLE_PS);
                ref_in = 1'b0;
            end
        end
    end

    // reference that follows the divider at a set offset dt = t(ref_clk) - t(div_clk)

    bit  follow;
    real follow_dt_ps;
    real measured_dt_ps;
    int  follow_ratio;

    always @(posedge ref_clk) begin : follower
        realtime reference_edge;
        realtime divider_edge;
        real     buffer_delay;

        if (follow && !inserted_edge) begin
            reference_edge = $realtime;
            buffer_delay = reference_edge - last_rise;
            if (reference_edge - div_rise_ps > ref_period / 2.0)
                @(posedge div_clk);
            #(SAMPLE_PS);

            // a case may have ended while the divider edge was awaited
            if (follow) begin
                divider_edge = div_rise_ps;
                measured_dt_ps = reference_edge - divider_edge;
                follow_ratio = 4 * int'(p) + int'(s);
                next_rise = divider_edge + follow_ratio * dco_period_ps(int'(band), int'(fine), int'(fine_sub), vdd, temp)
                            + follow_dt_ps - buffer_delay;
            end
        end
    end

    // clk_out edges are counted only inside a judged window, since every edge costs simulation time
    int out_edges;
    bit counting;

    always begin
        wait (counting);
        @(posedge clk_out);
        if (counting)
            out_edges++;
    end

    // register bus, the bench as the host

    `include "akita_bus_host.svh"

    // case state

    int    errors_at_start;
    real   release_time;
    int    cases_run;
    bit    running_locked;
    int    running_ratio;

    task automatic next_cycle();
        @(posedge ref_clk);
        #(SAMPLE_PS);
    endtask

    function automatic int signed_code();
        return $signed(code);
    endfunction

    // the filter's error in lock: the code plus half a code, with codes -1 and 0 at -1/4 and +1/4
    function automatic real lock_error(input int value);
        if (value == 0 || value == -1)
            return (value + 0.5) / 2.0;
        return value + 0.5;
    endfunction

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    function automatic string verdict(input bit ok);
        return ok ? "pass" : "fail";
    endfunction

    function automatic int case_errors();
        return model_errors - errors_at_start;
    endfunction

    task automatic begin_case(input string name);
        errors_at_start = model_errors;
        $display("begin %s", name);
    endtask

    // the overrides are cleared over the bus while the reference runs on
    task automatic park();
        rst_n = 1'b0;
        follow = 1'b0;
        insert_pending = 1'b0;
        drop_pending = 1'b0;
        pending_shift = 0.0;
        ref_period = REF_PERIOD_PS;
        vdd = vdd_fit;
        temp = temp_fit;
        tdc_check_range = 1'b0;
        running_locked = 1'b0;
        fork
            begin
                bus_write(CTRL, 32'd0);
                bus_write(BAND, 32'd0);
                bus_write(INTEGRATOR, 32'd0);
                bus_write(GAINS, 32'd0);
            end
            repeat (4) @(negedge ref_in);
        join
    endtask

    task automatic set_ratio(input int ratio);
        bus_write(RATIO, 32'(ratio));
    endtask

    task automatic release_reset();
        @(negedge ref_in);
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_lock(input int limit, output bit ok, output real lock_us);
        ok = 1'b0;
        lock_us = -1.0;
        for (int k = 0; k < limit && !ok; k++) begin
            next_cycle();
            if (locked === 1'b1) begin
                ok = 1'b1;
                lock_us = ($realtime - SAMPLE_PS - release_time) * 1.0e-6;
            end
        end
    endtask

    // locked must stay high with |e| <= 2, and clk_out must give N cycles per reference cycle
    task automatic hold_lock(input int cycles, output bit ok, output int peak, output int out_error);
        int edges_before;
        int ratio;

        ok = 1'b1;
        peak = 0;
        ratio = 4 * int'(p) + int'(s);
        edges_before = out_edges;
        counting = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            next_cycle();
            if (locked !== 1'b1 || lock_lost !== 1'b0 || error_code !== 3'd0)
                ok = 1'b0;
            if (magnitude(signed_code()) > magnitude(peak))
                peak = signed_code();
        end
        counting = 1'b0;
        out_error = (out_edges - edges_before) - cycles * ratio;
        if (magnitude(peak) > 2 || magnitude(out_error) > 1)
            ok = 1'b0;
    endtask

    task automatic start_from_reset(input int ratio, input int phase);
        park();
        set_ratio(ratio);
        release_reset();
        for (int k = 0; k < 64 && dco_en !== 1'b1; k++)
            next_cycle();
        repeat (4) next_cycle();
        pending_shift = ref_period * phase / 8.0;
    endtask

    task automatic lock_from_reset(input int ratio, output bit ok, output real lock_us);
        start_from_reset(ratio, 0);
        wait_lock(LOCK_WAIT, ok, lock_us);
        running_locked = ok;
        running_ratio = ratio;
    endtask

    // cases

    task automatic case_lock(input string name, input int ratio, input int phase);
        bit  ok;
        bit  held;
        real lock_us;
        int  peak;
        int  out_error;
        int  lock_band;
        int  lock_fine;

        begin_case(name);
        start_from_reset(ratio, phase);
        wait_lock(LOCK_WAIT, ok, lock_us);
        lock_band = band;
        lock_fine = fine;
        held = 1'b0;
        peak = 0;
        out_error = 0;
        if (ok) begin
            tdc_check_range = 1'b1;
            hold_lock(HELD_CYCLES, held, peak, out_error);
        end
        ok = ok && held && lock_us <= LOCK_LIMIT_US && lock_fine >= FINE_LOW && lock_fine <= FINE_HIGH
             && case_errors() == 0;
        $display("result %s lock %s n %0d phase %0d lock_us %0.4f band %0d fine %0d held %0d peak_e %0d out_error %0d model_errors %0d",
                 name, verdict(ok), ratio, phase, lock_us, lock_band, lock_fine, held, peak, out_error, case_errors());
    endtask

    task automatic case_trim(input string name, input int ratio, input int preset_band, input int preset,
                             input real period);
        bit  ok;
        bit  held;
        real lock_us;
        int  peak;
        int  out_error;

        begin_case(name);
        park();
        set_ratio(ratio);
        ref_period = period;
        bus_write(BAND, 32'(preset_band));
        bus_write(INTEGRATOR, 32'(preset));
        bus_write(CTRL, 32'b0110);
        release_reset();
        wait_lock(LOCK_WAIT, ok, lock_us);
        held = 1'b0;
        peak = 0;
        out_error = 0;
        if (ok)
            hold_lock(HELD_CYCLES, held, peak, out_error);
        ok = ok && held && case_errors() == 0;
        $display("result %s trim %s n %0d band %0d preset %0d period_ps %0.4f lock_us %0.4f trim_g %0d kp %0d ki %0d fine %0d held %0d peak_e %0d model_errors %0d",
                 name, verdict(ok), ratio, preset_band, preset, period, lock_us, trim_g, kp, ki, fine, held, peak,
                 case_errors());
    endtask

    // the sub-LSB bank in lock at a settled fraction of a code: from band and integrator presets with the
    // gains trimmed, as the trim cases, then BANK_CYCLES locked cycles in which the bank must never clip
    // (its feedback errors stay within what the quantizer alone leaves) and the mean code of fine and the
    // bank must follow the filter
    task automatic case_bank(input string name, input int ratio, input int preset_band, input int preset,
                             input real period);
        bit  ok;
        bit  held;
        real lock_us;
        int  peak;
        int  sub_low;
        int  sub_high;
        int  error_peak;
        int  fine_changes;
        int  last_fine;
        int  fine_low;
        real code_sum;
        real filter_sum;

        begin_case(name);
        park();
        set_ratio(ratio);
        ref_period = period;
        bus_write(BAND, 32'(preset_band));
        bus_write(INTEGRATOR, 32'(preset));
        bus_write(CTRL, 32'b0110);
        release_reset();
        wait_lock(LOCK_WAIT, ok, lock_us);
        held = ok;
        peak = 0;
        sub_low = 15;
        sub_high = 0;
        error_peak = 0;
        fine_changes = 0;
        fine_low = 127;
        code_sum = 0.0;
        filter_sum = 0.0;
        last_fine = fine;
        for (int k = 0; k < BANK_CYCLES && ok; k++) begin
            next_cycle();
            if (locked !== 1'b1 || lock_lost !== 1'b0 || error_code !== 3'd0)
                held = 1'b0;
            if (magnitude(signed_code()) > magnitude(peak))
                peak = signed_code();
            if (int'(fine) != last_fine)
                fine_changes++;
            last_fine = fine;
            fine_low = int'(fine) < fine_low ? int'(fine) : fine_low;
            sub_low = int'(fine_sub) < sub_low ? int'(fine_sub) : sub_low;
            sub_high = int'(fine_sub) > sub_high ? int'(fine_sub) : sub_high;
            if (magnitude(int'(dut.logic_top.core.filter.error_1)) > error_peak)
                error_peak = magnitude(int'(dut.logic_top.core.filter.error_1));
            code_sum += fine + fine_sub / 6.5;
            filter_sum += integrator / 65536.0 + (kp / 1024.0) * lock_error(signed_code());
        end
        ok = ok && held && magnitude(peak) <= 2 && error_peak <= BANK_ERROR_FREE && case_errors() == 0;
        $display("result %s bank %s n %0d band %0d preset %0d period_ps %0.4f lock_us %0.4f fine_low %0d fine_changes %0d sub_low %0d sub_high %0d error_peak %0.4f mean_code %0.5f filter_code %0.5f held %0d peak_e %0d model_errors %0d",
                 name, verdict(ok), ratio, preset_band, preset, period, lock_us, fine_low, fine_changes, sub_low,
                 sub_high, real'(error_peak) / BANK_UNIT, code_sum / BANK_CYCLES, filter_sum / BANK_CYCLES, held,
                 peak, case_errors());
    endtask

    logic [16:0] forced_word;

    // a thermometer word of the TDC for a code inside its line, early set from code 0 up
    function automatic logic [16:0] word_for(input int value);
        return {value >= 0 ? 1'b1 : 1'b0, 16'((32'd1 << (value + 8)) - 32'd1)};
    endfunction

    // fine in lock under codes of -2 and +1 in turn: the gains from the bench's own trim at the fit, then a
    // restart from band, integrator and gain presets just inside the window's low edge, with the retimed word
    // forced. Every ninth code is a second +1, so the integrator creeps up by 1.5 Ki a step through the whole
    // window. A fine move at an edge whose integrator lies inside the window is counted.
    task automatic case_swing(input string name, input int ratio, input int above_edge, input int cycles_limit);
        bit  ok;
        bit  trimmed;
        real lock_us;
        int  swing_band;
        int  swing_kp;
        int  swing_ki;
        int  preset;
        int  value;
        int  cycle;
        int  driven;
        int  moves;
        int  window_moves;
        int  minus_two;
        int  plus_one;
        int  fine_before;
        real integrator_before;
        real offset;
        real offset_low;
        real offset_high;
        bit  passed_top;

        begin_case(name);
        lock_from_reset(ratio, trimmed, lock_us);
        swing_band = band;
        swing_kp = kp;
        swing_ki = ki;
        preset = (int'(integrator + 23'd32768) >>> 16) * 65536 + WINDOW_LOW_CODE + above_edge;
        running_locked = 1'b0;

        park();
        set_ratio(ratio);
        bus_write(BAND, 32'(swing_band));
        bus_write(INTEGRATOR, 32'(preset));
        bus_write(GAINS, 32'(swing_kp) | (32'(swing_ki) << 16));
        bus_write(CTRL, 32'b1110);
        forced_word = word_for(-2);
        force dut.retime.q = forced_word;
        release_reset();

        driven = 0;
        moves = 0;
        window_moves = 0;
        minus_two = 0;
        plus_one = 0;
        offset_low = 99.0;
        offset_high = -99.0;
        passed_top = 1'b0;
        for (cycle = 0; cycle < cycles_limit && trimmed && !passed_top; cycle++) begin
            value = (driven % 9 % 2 == 1 || driven % 9 == 8) ? 1 : -2;
            @(negedge ref_clk);
            forced_word = word_for(value);
            fine_before = fine;
            integrator_before = integrator / 65536.0;
            next_cycle();
            if (state !== STATE_TRACK && state !== STATE_LOCK)
                continue;
            offset = 6.5 * (integrator_before - fine_before);
            if (driven > 0 && signed_code() == value) begin
                if (value == -2)
                    minus_two++;
                else
                    plus_one++;
            end
            if (driven > 0 && int'(fine) != fine_before) begin
                moves++;
                if (offset >= WINDOW_LOW_UNITS && offset <= WINDOW_HIGH_UNITS)
                    window_moves++;
            end
            if (offset >= WINDOW_LOW_UNITS && offset <= WINDOW_HIGH_UNITS) begin
                offset_low = offset < offset_low ? offset : offset_low;
                offset_high = offset > offset_high ? offset : offset_high;
            end
            passed_top = offset > WINDOW_HIGH_UNITS;
            driven++;
        end
        release dut.retime.q;
        running_locked = 1'b0;
        ok = trimmed && window_moves == 0 && offset_low <= WINDOW_LOW_UNITS + SWING_COVER_UNITS
             && offset_high >= WINDOW_HIGH_UNITS - SWING_COVER_UNITS && minus_two > 0 && plus_one > 0
             && case_errors() == 0;
        $display("result %s swing %s n %0d band %0d kp %0d ki %0d preset %0d cycles %0d minus_two %0d plus_one %0d moves %0d window_moves %0d offset_low %0.4f offset_high %0.4f model_errors %0d",
                 name, verdict(ok), ratio, swing_band, swing_kp, swing_ki, preset, driven, minus_two, plus_one, moves,
                 window_moves, offset_low, offset_high, case_errors());
    endtask

    // lock from reset, then let the reference follow the divider at the middle of the code-0 bin
    task automatic enter_follow(input int ratio, input real centre_ps, output bit ok);
        real lock_us;
        int  peak;
        int  out_error;

        ok = running_locked && follow && running_ratio == ratio && locked === 1'b1 && lock_lost === 1'b0;
        if (ok)
            return;
        lock_from_reset(ratio, ok, lock_us);
        if (!ok)
            return;
        hold_lock(HELD_CYCLES, ok, peak, out_error);
        follow_dt_ps = centre_ps;
        follow = 1'b1;
        repeat (16) next_cycle();
        ok = ok && locked === 1'b1 && lock_lost === 1'b0;
    endtask

    task automatic case_hold(input string name, input int ratio, input real target_ps, input real centre_ps,
                             input int expected_low, input int expected_high);
        bit  ok;
        int  code_low;
        int  code_high;
        real dt_low;
        real dt_high;
        int  unlocked;
        int  left_lock;

        begin_case(name);
        enter_follow(ratio, centre_ps, ok);
        follow_dt_ps = target_ps;
        repeat (HOLD_SETTLE) next_cycle();
        tdc_check_range = 1'b1;
        code_low = 99;
        code_high = -99;
        dt_low = 1.0e9;
        dt_high = -1.0e9;
        unlocked = 0;
        left_lock = 0;
        for (int k = 0; k < HOLD_CYCLES && ok; k++) begin
            next_cycle();
            if (signed_code() < code_low)
                code_low = signed_code();
            if (signed_code() > code_high)
                code_high = signed_code();
            if (measured_dt_ps < dt_low)
                dt_low = measured_dt_ps;
            if (measured_dt_ps > dt_high)
                dt_high = measured_dt_ps;
            if (locked !== 1'b1)
                unlocked++;
            if (state !== STATE_LOCK)
                left_lock++;
        end
        tdc_check_range = 1'b0;
        ok = ok && code_low >= expected_low && code_high <= expected_high && unlocked == 0 && left_lock == 0
             && dt_low >= target_ps - DT_TOLERANCE_PS && dt_high <= target_ps + DT_TOLERANCE_PS
             && lock_lost === 1'b0 && case_errors() == 0;
        if (!ok)
            running_locked = 1'b0;
        $display("result %s hold %s n %0d target_ps %0.3f dt_low_ps %0.3f dt_high_ps %0.3f code_low %0d code_high %0d unlocked %0d left_lock %0d lock_lost %0d model_errors %0d",
                 name, verdict(ok), ratio, target_ps, dt_low, dt_high, code_low, code_high, unlocked, left_lock,
                 lock_lost, case_errors());
    endtask

    // the reference gains (direction 1) or loses (-1) one whole cycle between two edges
    task automatic case_slip(input string name, input int ratio, input int direction, input real centre_ps);
        bit ok;
        bit ready;
        int declared_after;
        int saturated;

        begin_case(name);
        enter_follow(ratio, centre_ps, ready);
        follow_dt_ps = centre_ps;
        repeat (HOLD_SETTLE) next_cycle();
        ready = ready && locked === 1'b1 && lock_lost === 1'b0;
        if (direction > 0)
            insert_pending = 1'b1;
        else
            drop_pending = 1'b1;
        declared_after = -1;
        saturated = 0;
        for (int k = 0; k < SLIP_WINDOW && declared_after < 0; k++) begin
            next_cycle();
            if (magnitude(signed_code()) == 8)
                saturated++;
            if (lock_lost === 1'b1)
                declared_after = k + 1;
        end
        follow = 1'b0;
        running_locked = 1'b0;
        ok = ready && declared_after > 0 && locked === 1'b0 && saturated < 4 && case_errors() == 0;
        $display("result %s slip %s n %0d direction %0d ready %0d declared_after %0d saturated %0d locked %0d model_errors %0d",
                 name, verdict(ok), ratio, direction, ready, declared_after, saturated, locked, case_errors());
    endtask

    task automatic case_loss(input string name, input int ratio);
        bit  ok;
        bit  held;
        bit  relocked;
        bit  sticky;
        bit  cleared;
        real lock_us;
        real step_time;
        real relock_us;
        int  lost_after;
        int  peak;
        int  out_error;

        begin_case(name);
        lock_from_reset(ratio, ok, lock_us);
        if (ok)
            hold_lock(HELD_CYCLES, ok, peak, out_error);
        pending_shift = ref_period / 2.0;
        step_time = $realtime;
        lost_after = -1;
        for (int k = 0; k < LOSS_WINDOW && lost_after < 0; k++) begin
            next_cycle();
            if (lock_lost === 1'b1 && locked === 1'b0)
                lost_after = k + 1;
        end
        release_time = step_time;
        wait_lock(LOCK_WAIT, relocked, relock_us);
        sticky = relocked && lock_lost === 1'b1;

        // the write of LOCK_LOST reaches the loop through two reference flops and an edge detector
        @(negedge ref_clk);
        bus_write(STATUS, 32'h20);
        repeat (3) next_cycle();
        cleared = lock_lost === 1'b0;
        held = 1'b0;
        if (relocked && cleared)
            hold_lock(HELD_CYCLES, held, peak, out_error);
        running_locked = 1'b0;
        ok = ok && lost_after > 0 && relocked && relock_us <= LOCK_LIMIT_US && sticky && cleared && held
             && case_errors() == 0;
        $display("result %s loss %s n %0d lost_after %0d relock_us %0.4f sticky %0d cleared %0d held %0d model_errors %0d",
                 name, verdict(ok), ratio, lost_after, relock_us, sticky, cleared, held, case_errors());
    endtask

    // reset in mid-search (when 0) or in lock (1), checked while asserted, then a relock
    task automatic case_reset(input string name, input int ratio, input int in_lock);
        bit  ok;
        bit  ready;
        bit  clean;
        bit  held;
        real lock_us;
        int  peak;
        int  out_error;
        int  lock_band;
        int  lock_fine;

        begin_case(name);
        if (in_lock != 0) begin
            lock_from_reset(ratio, ready, lock_us);
            if (ready)
                hold_lock(HELD_CYCLES, ready, peak, out_error);
        end else begin
            start_from_reset(ratio, 0);
            repeat (250) next_cycle();
            ready = state === STATE_SEARCH;
        end

        #(REF_PERIOD_PS / 4.0);
        rst_n = 1'b0;
        #(1000.0);
        clean = state === STATE_IDLE && dco_en === 1'b0 && locked === 1'b0 && lock_lost === 1'b0
                && error_code === 3'd0 && band === 5'd16 && fine === 7'd64;
        repeat (2) @(posedge ref_clk);
        release_reset();
        wait_lock(LOCK_WAIT, ok, lock_us);
        lock_band = band;
        lock_fine = fine;
        held = 1'b0;
        if (ok)
            hold_lock(HELD_CYCLES, held, peak, out_error);
        running_locked = 1'b0;
        ok = ready && clean && ok && held && lock_us <= LOCK_LIMIT_US && lock_fine >= FINE_LOW
             && lock_fine <= FINE_HIGH && case_errors() == 0;
        $display("result %s relock %s n %0d in_lock %0d ready %0d clean %0d lock_us %0.4f band %0d fine %0d held %0d model_errors %0d",
                 name, verdict(ok), ratio, in_lock, ready, clean, lock_us, lock_band, lock_fine, held, case_errors());
    endtask

    task automatic case_error(input string name, input int ratio_p_value, input int ratio_s_value,
                              input int expected);
        bit  ok;
        bit  reached;
        bit  stayed;
        int  locked_cycles;
        real error_us;

        begin_case(name);
        park();
        set_ratio(4 * ratio_p_value + ratio_s_value);
        release_reset();
        reached = 1'b0;
        locked_cycles = 0;
        error_us = -1.0;
        for (int k = 0; k < LOCK_WAIT && !reached; k++) begin
            next_cycle();
            if (locked !== 1'b0)
                locked_cycles++;
            if (state === STATE_ERROR) begin
                reached = 1'b1;
                error_us = ($realtime - SAMPLE_PS - release_time) * 1.0e-6;
            end
        end
        stayed = reached;
        for (int k = 0; k < ERROR_HOLD && reached; k++) begin
            next_cycle();
            if (locked !== 1'b0)
                locked_cycles++;
            if (state !== STATE_ERROR || error_code !== 3'(expected))
                stayed = 1'b0;
        end
        ok = reached && stayed && locked_cycles == 0 && error_code === 3'(expected) && case_errors() == 0;
        $display("result %s error %s p %0d s %0d state %0d error_code %0d expected %0d error_us %0.4f locked_cycles %0d stayed %0d model_errors %0d",
                 name, verdict(ok), ratio_p_value, ratio_s_value, state, error_code, expected, error_us,
                 locked_cycles, stayed, case_errors());
    endtask

    // a RATIO write with N out of range is refused, so the loop runs at the N written before it
    task automatic case_refused(input string name, input int ratio, input int ratio_p_value,
                                input int ratio_s_value);
        bit          ok;
        bit          held;
        logic        refused;
        logic        read_error;
        logic [31:0] ignored;
        logic [31:0] readback;
        real         lock_us;
        int          used_ratio;
        int          peak;
        int          out_error;

        begin_case(name);
        park();
        set_ratio(ratio);
        bus_access(1'b1, RATIO, 32'(4 * ratio_p_value + ratio_s_value), ignored, refused);
        bus_access(1'b0, RATIO, 32'd0, readback, read_error);
        release_reset();
        wait_lock(LOCK_WAIT, ok, lock_us);
        used_ratio = 4 * int'(p) + int'(s);
        held = 1'b0;
        peak = 0;
        out_error = 0;
        if (ok)
            hold_lock(HELD_CYCLES, held, peak, out_error);
        running_locked = 1'b0;
        ok = ok && refused === 1'b1 && read_error === 1'b0
             && readback === {18'd0, 2'(ratio % 4), 1'b0, 3'(ratio / 4), 3'd0, 5'(ratio)} && used_ratio == ratio
             && held && lock_us <= LOCK_LIMIT_US && case_errors() == 0;
        $display("result %s refused %s n %0d p %0d s %0d pslverr %0d n_read %0d n_used %0d lock_us %0.4f held %0d out_error %0d model_errors %0d",
                 name, verdict(ok), ratio, ratio_p_value, ratio_s_value, refused, readback[4:0], used_ratio, lock_us,
                 held, out_error, case_errors());
    endtask

    // supply and temperature ramped in legs with the loop locked; every band hop is reported

    // fine codes at which the logic hops (within 16 codes of an end)
    localparam int HOP_LOW = 16;
    localparam int HOP_HIGH = 127 - 16;

    string hop_case;
    int    hop_leg;
    int    hop_from;
    int    hop_to;
    real   hop_time;
    int    hop_peak;
    int    hop_step;
    int    worst_hop;
    bit    hop_open;
    int    hop_window;
    int    hops;
    int    leg_hops_seen;
    int    long_hops;
    int    drift_unlocked;
    int    previous_band;

    task automatic report_hop();
        $display("hop %s leg %0d from %0d to %0d at_us %0.4f peak_e %0d step %0d", hop_case, hop_leg, hop_from,
                 hop_to, hop_time, hop_peak, hop_step);
        if (magnitude(hop_peak) > magnitude(worst_hop))
            worst_hop = hop_peak;
        hop_open = 1'b0;
    endtask

    task automatic watch_drift(input int leg);
        if (locked !== 1'b1 || lock_lost !== 1'b0)
            drift_unlocked++;

        // band changes outside tracking belong to a restart, which the unlocked count shows
        if (band != previous_band && (state === STATE_TRACK || state === STATE_LOCK)) begin
            if (hop_open)
                report_hop();
            hop_open = 1'b1;
            hops++;
            leg_hops_seen++;
            if (magnitude(int'(band) - previous_band) != 1)
                long_hops++;
            hop_leg = leg;
            hop_from = previous_band;
            hop_to = band;
            hop_time = ($realtime - SAMPLE_PS) * 1.0e-6;
            hop_peak = signed_code();
            hop_step = band_step;
            hop_window = HOP_WINDOW;
        end else if (hop_open) begin
            if (magnitude(signed_code()) > magnitude(hop_peak))
                hop_peak = signed_code();
            hop_window--;
            if (hop_window == 0)
                report_hop();
        end
        previous_band = band;
    endtask

    // each leg runs at the fast rate, and at slow_ratio of it while the integrator is within zone
    // codes of the hop it is moving towards, so that every hop starts from a loop that has settled
    task automatic case_drift(input string name, input int ratio, input int legs, input real slow_ratio,
                              input real zone, input real leg_vdd [], input real leg_temp [],
                              input int leg_cycles [], input int leg_toward [], input int leg_hops []);
        bit  ok;
        bit  ready;
        bit  near;
        real lock_us;
        int  peak;
        int  out_error;
        int  short_legs;
        int  cycles;
        real progress;
        real position;
        real start_vdd;
        real start_temp;

        begin_case(name);
        hop_case = name;
        worst_hop = 0;
        hops = 0;
        long_hops = 0;
        drift_unlocked = 0;
        hop_open = 1'b0;
        short_legs = 0;
        cycles = 0;
        lock_from_reset(ratio, ready, lock_us);
        if (ready)
            hold_lock(HELD_CYCLES, ready, peak, out_error);
        tdc_check_range = 1'b1;
        previous_band = band;

        // the ramp stops at the first cycle out of lock, since the case has failed by then
        for (int leg = 0; leg < legs && ready && drift_unlocked == 0; leg++) begin
            start_vdd = vdd;
            start_temp = temp;
            leg_hops_seen = 0;
            progress = 0.0;
            while (progress < 1.0 && drift_unlocked == 0) begin
                next_cycle();
                cycles++;
                position = integrator / 65536.0;
                near = leg_toward[leg] > 0 ? position > HOP_HIGH - zone : position < HOP_LOW + zone;
                progress = progress + (near ? slow_ratio : 1.0) / leg_cycles[leg];
                if (progress > 1.0)
                    progress = 1.0;
                vdd = start_vdd + (leg_vdd[leg] - start_vdd) * progress;
                temp = start_temp + (leg_temp[leg] - start_temp) * progress;
                watch_drift(leg);
            end
            if (leg_hops_seen < leg_hops[leg])
                short_legs++;
        end
        for (int k = 0; k < HOP_WINDOW && ready && drift_unlocked == 0; k++) begin
            next_cycle();
            watch_drift(legs - 1);
        end
        if (hop_open)
            report_hop();
        tdc_check_range = 1'b0;
        running_locked = 1'b0;
        ok = ready && drift_unlocked == 0 && short_legs == 0 && long_hops == 0 && magnitude(worst_hop) <= 7
             && case_errors() == 0;
        $display("result %s drift %s n %0d hops %0d worst_hop_e %0d short_legs %0d long_hops %0d unlocked %0d cycles %0d vdd %0.4f temp %0.2f model_errors %0d",
                 name, verdict(ok), ratio, hops, worst_hop, short_legs, long_hops, drift_unlocked, cycles, vdd, temp,
                 case_errors());
    endtask

    // case list

    initial begin : runner
        string path;
        string kind;
        string name;
        int    file;
        int    found;
        int    ratio;
        int    phase;
        int    value;
        int    second;
        int    third;
        real   number;
        real   other;
        int    legs;
        real   leg_vdd [];
        real   leg_temp [];
        int    leg_cycles [];
        int    leg_toward [];
        int    leg_hops [];
        real   vdd_target;
        real   temp_target;

        load_model_params();
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "logic_bench: no +cases=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: can't open %s", path);

        rst_n = 1'b0;
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        vdd = vdd_fit;
        temp = temp_fit;
        ref_period = REF_PERIOD_PS;
        next_rise = 1000.0;
        pending_shift = 0.0;
        follow = 1'b0;
        follow_dt_ps = 0.0;
        measured_dt_ps = 0.0;
        source_on = 1'b1;
        #(BUS_HALF_PS) bus_rst_n = 1'b1;
        park();

        forever begin
            found = $fscanf(file, " %s %s", kind, name);
            if (found != 2)
                break;
            cases_run++;
            if (kind == "lock") begin
                found = $fscanf(file, " %d %d", ratio, phase);
                if (found != 2) $fatal(1, "logic_bench: garbled lock case %s", name);
                case_lock(name, ratio, phase);
            end else if (kind == "trim") begin
                found = $fscanf(file, " %d %d %d %f", ratio, value, second, number);
                if (found != 4) $fatal(1, "logic_bench: garbled trim case %s", name);
                case_trim(name, ratio, value, second, number);
            end else if (kind == "bank") begin
                found = $fscanf(file, " %d %d %d %f", ratio, value, second, number);
                if (found != 4) $fatal(1, "logic_bench: garbled bank case %s", name);
                case_bank(name, ratio, value, second, number);
            end else if (kind == "swing") begin
                found = $fscanf(file, " %d %d %d", ratio, value, second);
                if (found != 3) $fatal(1, "logic_bench: garbled swing case %s", name);
                case_swing(name, ratio, value, second);
            end else if (kind == "hold") begin
                found = $fscanf(file, " %d %f %f %d %d", ratio, number, other, value, second);
                if (found != 5) $fatal(1, "logic_bench: garbled hold case %s", name);
                case_hold(name, ratio, number, other, value, second);
            end else if (kind == "slip") begin
                found = $fscanf(file, " %d %d %f", ratio, value, number);
                if (found != 3) $fatal(1, "logic_bench: garbled slip case %s", name);
                case_slip(name, ratio, value, number);
            end else if (kind == "loss") begin
                found = $fscanf(file, " %d", ratio);
                if (found != 1) $fatal(1, "logic_bench: garbled loss case %s", name);
                case_loss(name, ratio);
            end else if (kind == "relock") begin
                found = $fscanf(file, " %d %d", ratio, value);
                if (found != 2) $fatal(1, "logic_bench: garbled relock case %s", name);
                case_reset(name, ratio, value);
            end else if (kind == "refused") begin
                found = $fscanf(file, " %d %d %d", ratio, value, second);
                if (found != 3) $fatal(1, "logic_bench: garbled refused case %s", name);
                case_refused(name, ratio, value, second);
            end else if (kind == "error") begin
                found = $fscanf(file, " %d %d %d", value, second, third);
                if (found != 3) $fatal(1, "logic_bench: garbled error case %s", name);
                case_error(name, value, second, third);
            end else if (kind == "drift") begin
                found = $fscanf(file, " %d %d %f %f", ratio, legs, number, other);
                if (found != 4 || legs < 1) $fatal(1, "logic_bench: garbled drift case %s", name);
                leg_vdd = new[legs];
                leg_temp = new[legs];
                leg_cycles = new[legs];
                leg_toward = new[legs];
                leg_hops = new[legs];
                for (int leg = 0; leg < legs; leg++) begin
                    found = $fscanf(file, " %f %f %d %d %d", vdd_target, temp_target, value, second, third);
                    if (found != 5 || value < 1 || (second != 1 && second != -1))
                        $fatal(1, "logic_bench: garbled leg %0d of drift case %s", leg, name);
                    leg_vdd[leg] = vdd_target;
                    leg_temp[leg] = temp_target;
                    leg_cycles[leg] = value;
                    leg_toward[leg] = second;
                    leg_hops[leg] = third;
                end
                case_drift(name, ratio, legs, number, other, leg_vdd, leg_temp, leg_cycles, leg_toward, leg_hops);
            end else begin
                $fatal(1, "logic_bench: unknown case kind %s", kind);
            end
        end
        $fclose(file);
        $display("end %0d cases", cases_run);
        $finish;
    end

endmodule
