`timescale 1ns / 1ps

module tb_loop_trim_compare;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [4:0]  code = '0;
    logic               saturated = 1'b0;

    logic               done_reference;
    logic               hold_reference;
    logic signed [8:0]  shift_reference;
    logic signed [15:0] sum_reference;
    logic [7:0]         steps_reference;
    logic               done;
    logic               hold;
    logic signed [8:0]  shift;
    logic signed [15:0] sum;
    logic [7:0]         steps;

    loop_trim_reference reference (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .saturated(saturated), .done(done_reference),
        .hold(hold_reference), .shift(shift_reference), .sum(sum_reference), .steps(steps_reference));

    loop_trim candidate (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .saturated(saturated), .done(done), .hold(hold),
        .shift(shift), .sum(sum), .steps(steps));

    integer seed = 1;
    integer first_seed;
    longint cycles = 2000000;
    longint failures = 0;
    longint starts = 0;
    longint trims = 0;
    longint resizes = 0;
    longint sizes [0:63];
    int     spread = 0;
    real    gain = 0.5;
    real    phase = 0.0;

    task automatic compare(input longint cycle);
        if ({done, hold, shift, sum, steps} !== {done_reference, hold_reference, shift_reference, sum_reference,
                                                 steps_reference}) begin
            failures++;
            if (failures <= 10)
                $display("cycle %0d: done %b hold %b shift %0d sum %0d steps %0d, reference %b %b %0d %0d %0d",
                         cycle, done, hold, shift, sum, steps, done_reference, hold_reference, shift_reference,
                         sum_reference, steps_reference);
        end
    endtask

    // the phase integrates the held steps against their sign with a gain that changes now and then, and decays while the
    // loop is closed, plus noise, so that pairs read from below zero to past the largest step's limit
    function automatic logic signed [4:0] next_code();
        int value;
        phase = hold_reference ? phase - gain * real'(shift_reference) : 0.5 * phase;
        value = $rtoi(phase + ((phase < 0.0) ? -0.5 : 0.5)) + ($unsigned($random(seed)) % (2 * spread + 1)) - spread;
        if (value > 15)
            value = 15;
        if (value < -16)
            value = -16;
        return 5'(value);
    endfunction

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;
        for (int index = 0; index < 64; index++)
            sizes[index] = 0;
        #3 rst_n = 1'b1;
        for (longint cycle = 0; cycle < cycles; cycle++) begin
            // inputs change at the falling edge, outputs are compared before the rising one
            #5 clk = 1'b0;
            start = ($unsigned($random(seed)) % 2000) == 0;
            if (($unsigned($random(seed)) % 700) == 0) begin
                spread = ($unsigned($random(seed)) % 4 == 0) ? 1 + ($unsigned($random(seed)) % 16) : 0;
                gain = real'(int'($unsigned($random(seed)) % 1200) - 100) / 1000.0;
            end
            code = next_code();
            saturated = ($unsigned($random(seed)) % 256) == 0;
            if (($unsigned($random(seed)) % 200000) == 0)
                rst_n = 1'b0;
            #2 compare(cycle);
            rst_n = 1'b1;
            #2 compare(cycle);
            #1 clk = 1'b1;
            starts += start;
            #0.5;
            trims += done_reference;
            if (reference.resize) begin
                resizes++;
                sizes[reference.size_next]++;
            end
        end
        $display("%0d cycles, %0d starts, %0d trims ended, %0d steps chosen, seed %0d", cycles, starts, trims,
                 resizes, first_seed);
        for (int quarters = 4; quarters <= 32; quarters++)
            $display("step %0d chosen %0d times", quarters, sizes[quarters]);
        if ($test$plusargs("cover"))
            for (int quarters = 4; quarters <= 32; quarters++)
                if (sizes[quarters] == 0) begin
                    failures++;
                    $display("step %0d never chosen", quarters);
                end
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
