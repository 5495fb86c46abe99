`timescale 1ns / 1ps

module tb_band_step_meter_compare;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              upward = 1'b0;
    logic [7:0]        trial = '0;
    logic              direct = 1'b0;
    logic signed [4:0] code = '0;
    logic              saturated = 1'b0;
    logic [15:0]       inverse = '0;

    logic              done_reference;
    logic              hold_reference;
    logic signed [8:0] shift_reference;
    logic signed [1:0] band_offset_reference;
    logic [7:0]        step_reference;
    logic              done;
    logic              hold;
    logic signed [8:0] shift;
    logic signed [1:0] band_offset;
    logic [7:0]        step;

    band_step_meter_reference reference (
        .clk(clk), .rst_n(rst_n), .start(start), .upward(upward), .trial(trial), .direct(direct), .code(code),
        .saturated(saturated), .inverse(inverse), .done(done_reference), .hold(hold_reference),
        .shift(shift_reference), .band_offset(band_offset_reference), .step(step_reference));

    band_step_meter candidate (
        .clk(clk), .rst_n(rst_n), .start(start), .upward(upward), .trial(trial), .direct(direct), .code(code),
        .saturated(saturated), .inverse(inverse), .done(done), .hold(hold), .shift(shift),
        .band_offset(band_offset), .step(step));

    integer seed = 1;
    integer first_seed;
    longint cycles = 2000000;
    longint failures = 0;
    longint starts = 0;
    longint readings = 0;
    longint clean = 0;
    longint coarse_only = 0;
    longint low = 0;
    longint high = 0;
    int     spread = 3;
    int     clipping = 64;

    task automatic compare(input longint cycle);
        if ({done, hold, shift, band_offset, step} !== {done_reference, hold_reference, shift_reference,
                                                        band_offset_reference, step_reference}) begin
            failures++;
            if (failures <= 10)
                $display("cycle %0d: done %b hold %b shift %0d band %0d step %0d, reference %b %b %0d %0d %0d",
                         cycle, done, hold, shift, band_offset, step, done_reference, hold_reference,
                         shift_reference, band_offset_reference, step_reference);
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;
        #3 rst_n = 1'b1;
        for (longint cycle = 0; cycle < cycles; cycle++) begin
            // inputs change at the falling edge, outputs are compared before the rising one
            #5 clk = 1'b0;
            start = ($unsigned($random(seed)) % 300) == 0;
            upward = $random(seed);
            trial = 8'($random(seed));
            direct = $random(seed);
            // the code's spread changes now and then, so that readings both start and run to their end
            // and the saturated flag is sometimes frequent enough to drop every fine attempt
            if (($unsigned($random(seed)) % 500) == 0) begin
                spread = 1 + ($unsigned($random(seed)) % 16);
                clipping = ($unsigned($random(seed)) % 4 == 0) ? 8 : 64;
            end
            code = 5'(($unsigned($random(seed)) % (2 * spread + 1)) - spread);
            saturated = ($unsigned($random(seed)) % clipping) == 0;
            // low bits cleared now and then, so that the products land on their rounding ties
            if (($unsigned($random(seed)) % 100) == 0)
                inverse = 16'($random(seed)) & (16'hffff << ($unsigned($random(seed)) % 16));
            if (($unsigned($random(seed)) % 200000) == 0)
                rst_n = 1'b0;
            #2 compare(cycle);
            rst_n = 1'b1;
            #2 compare(cycle);
            #1 clk = 1'b1;
            starts += start;
            #0.5;
            if (done_reference) begin
                readings++;
                if (reference.good)
                    clean++;
                else
                    coarse_only++;
                if (step_reference == 8'd0)
                    low++;
                if (step_reference == 8'd255)
                    high++;
            end
        end
        $display("%0d cycles, %0d starts, %0d readings (%0d fine, %0d coarse only, %0d at 0, %0d at 255), seed %0d",
                 cycles, starts, readings, clean, coarse_only, low, high, first_seed);
        if ($test$plusargs("cover") && (clean == 0 || coarse_only == 0 || low == 0 || high == 0)) begin
            failures++;
            $display("a kind of reading was never reached");
        end
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
