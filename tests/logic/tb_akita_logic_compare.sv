`timescale 1ns / 1ps

module tb_akita_logic_compare;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [16:0]       word = '0;
    logic [2:0]        ratio_p = 3'd5;
    logic [1:0]        ratio_s = 2'd0;
    logic              band_override = 1'b0;
    logic [4:0]        band_value = 5'd16;
    logic              integrator_override = 1'b0;
    logic [22:0]       integrator_value = 23'(64) << 16;
    logic              gain_override = 1'b0;
    logic [11:0]       kp_value = '0;
    logic [11:0]       ki_value = '0;
    logic              lock_lost_clear = 1'b0;

    typedef struct packed {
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
    } outputs_t;

    outputs_t expected;
    outputs_t actual;

    akita_logic_reference reference (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .word(word), .ratio_p(ratio_p), .ratio_s(ratio_s),
        .band_override(band_override), .band_value(band_value), .integrator_override(integrator_override),
        .integrator_value(integrator_value), .gain_override(gain_override), .kp_value(kp_value),
        .ki_value(ki_value), .lock_lost_clear(lock_lost_clear),
        .band(expected.band), .fine(expected.fine), .fine_sub(expected.fine_sub), .dco_en(expected.dco_en), .p(expected.p), .s(expected.s),
        .state(expected.state), .locked(expected.locked), .lock_lost(expected.lock_lost),
        .error_code(expected.error_code), .code(expected.code), .early(expected.early),
        .integrator(expected.integrator), .kp(expected.kp), .ki(expected.ki), .trim_g(expected.trim_g),
        .band_step(expected.band_step));

    akita_logic candidate (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .word(word), .ratio_p(ratio_p), .ratio_s(ratio_s),
        .band_override(band_override), .band_value(band_value), .integrator_override(integrator_override),
        .integrator_value(integrator_value), .gain_override(gain_override), .kp_value(kp_value),
        .ki_value(ki_value), .lock_lost_clear(lock_lost_clear),
        .band(actual.band), .fine(actual.fine), .fine_sub(actual.fine_sub), .dco_en(actual.dco_en), .p(actual.p), .s(actual.s),
        .state(actual.state), .locked(actual.locked), .lock_lost(actual.lock_lost),
        .error_code(actual.error_code), .code(actual.code), .early(actual.early),
        .integrator(actual.integrator), .kp(actual.kp), .ki(actual.ki), .trim_g(actual.trim_g),
        .band_step(actual.band_step));

    integer seed = 1;
    integer first_seed;
    longint cycles = 2000000;
    longint failures = 0;
    longint resets = 0;
    longint entered [0:15];
    logic [3:0] last_state = '0;

    // plant: divider edges per reference cycle fall with band and fine, and the phase of the divider edge
    // at the reference edge, in tdc codes, gives the word
    real    centre = 16.0;
    real    drift = 0.0;
    real    band_gain = 0.03;
    real    fine_gain = 0.0006;
    real    codes_per_period = 100.0;
    real    accumulated = 0.0;
    real    rate = 1.0;
    int     noise = 0;
    int     garbage = 0;
    real    previous;
    real    fraction;
    real    phase;
    real    last;
    real    at;
    int     value;
    int     edges;

    task automatic compare(input longint cycle);
        if (actual !== expected) begin
            failures++;
            if (failures <= 10)
                $display("cycle %0d: %h, reference %h", cycle, actual, expected);
        end
    endtask

    task automatic configure();
        ratio_p = ($unsigned($random(seed)) % 50 == 0) ? 3'($random(seed)) : 3'd4 + 3'($unsigned($random(seed)) % 2);
        ratio_s = 2'($random(seed));
        band_override = ($unsigned($random(seed)) % 4) == 0;
        integrator_override = ($unsigned($random(seed)) % 4) == 0;
        if (($unsigned($random(seed)) % 3) == 0) begin
            band_override = 1'b1;
            integrator_override = 1'b1;
        end
        gain_override = ($unsigned($random(seed)) % 3) == 0;
        band_value = 5'($random(seed));
        case ($unsigned($random(seed)) % 4)
            0: integrator_value = 23'($random(seed));
            1: integrator_value = 23'h7fffff - 23'($unsigned($random(seed)) % 4);
            default: integrator_value = (23'($unsigned($random(seed)) % 128) << 16) | 23'($random(seed) & 'hffff);
        endcase
        kp_value = ($unsigned($random(seed)) % 4 == 0) ? 12'($random(seed)) : 12'(150 + $unsigned($random(seed)) % 1500);
        ki_value = ($unsigned($random(seed)) % 4 == 0) ? 12'($random(seed)) : 12'(100 + $unsigned($random(seed)) % 1500);
        centre = real'($unsigned($random(seed)) % 3400) / 100.0 - 1.0;
        // g of 0.08 to 0.8 codes a cycle per fine code and a band step of 30 to 130 fine codes
        codes_per_period = 40.0 + real'($unsigned($random(seed)) % 160);
        fine_gain = (0.08 + real'($unsigned($random(seed)) % 720) / 1000.0) / codes_per_period;
        band_gain = fine_gain * (30.0 + real'($unsigned($random(seed)) % 100));
        drift = ($unsigned($random(seed)) % 2 == 0) ? real'(int'($unsigned($random(seed)) % 81) - 40) * 1.0e-5 : 0.0;
        noise = ($unsigned($random(seed)) % 3 == 0) ? $unsigned($random(seed)) % 3 : 0;
        garbage = ($unsigned($random(seed)) % 3 == 0) ? 50 + $unsigned($random(seed)) % 2000 : 0;
    endtask

    function automatic logic [16:0] make_word(input int value, input logic early_bit);
        logic [16:0] result;
        if (value <= -8)
            result = {1'b0, 16'h0000};
        else if (value >= 8)
            result = {1'b1, 16'hffff};
        else
            result = {early_bit, 16'((32'd1 << (value + 8)) - 1)};
        return result;
    endfunction

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;
        for (int index = 0; index < 16; index++)
            entered[index] = 0;
        configure();
        #3 rst_n = 1'b1;
        for (longint cycle = 0; cycle < cycles; cycle++) begin
            // divider edges inside this reference period, as short pulses at their own times
            previous = accumulated;
            centre = centre + drift;
            rate = reference.dco_en ? (1.0 - band_gain * (real'(expected.band) - centre)
                                       - fine_gain * (real'(expected.fine) + real'(expected.fine_sub) / 6.5 - 64.0)) : 0.0;
            if (rate < 0.05 && reference.dco_en)
                rate = 0.05;
            if (rate > 3.5)
                rate = 3.5;
            accumulated = accumulated + rate;
            edges = $rtoi($floor(accumulated)) - $rtoi($floor(previous));
            fork
                begin
                    last = 0.0;
                    for (int k = 1; k <= edges; k++) begin
                        at = ($floor(previous) + real'(k) - previous) / rate * 10.0;
                        if (at < last + 0.3)
                            at = last + 0.3;
                        if (at > 9.6)
                            at = 9.6;
                        #(at - last) div_clk = 1'b1;
                        #0.2 div_clk = 1'b0;
                        last = at + 0.2;
                    end
                end
                begin
                    // inputs change at the falling edge, outputs are compared previous the rising one
                    #5 ref_clk = 1'b0;
                    fraction = accumulated - $floor(accumulated);
                    phase = (fraction < 0.5) ? fraction : fraction - 1.0;
                    value = $rtoi(phase * codes_per_period + 0.5 * ((phase < 0.0) ? -1.0 : 1.0));
                    if (noise != 0)
                        value = value + ($unsigned($random(seed)) % (2 * noise + 1)) - noise;
                    word = make_word(value, phase > 0.0);
                    if (garbage != 0 && ($unsigned($random(seed)) % garbage) == 0)
                        word = 17'($random(seed));
                    lock_lost_clear = ($unsigned($random(seed)) % 64) == 0;
                    // a configuration input changes while the loop runs now and then
                    if (($unsigned($random(seed)) % 20000) == 0)
                        configure();
                    if (($unsigned($random(seed)) % 4000) == 0) begin
                        rst_n = 1'b0;
                        resets++;
                        configure();
                        accumulated = 0.0;
                    end
                    #2 compare(cycle);
                    rst_n = 1'b1;
                    #2.9 compare(cycle);
                    #0.1 ref_clk = 1'b1;
                end
            join
            #0.5 compare(cycle);
            if (expected.state != last_state)
                entered[expected.state]++;
            last_state = expected.state;
        end
        $display("%0d cycles, %0d resets, seed %0d", cycles, resets, first_seed);
        for (int index = 0; index < 16; index++)
            if (entered[index] != 0)
                $display("state %0d entered %0d times", index, entered[index]);
        if ($test$plusargs("cover"))
            for (int index = 1; index <= 10; index++)
                if (entered[index] == 0) begin
                    failures++;
                    $display("state %0d never entered", index);
                end
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
