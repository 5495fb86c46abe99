`timescale 1ns / 1ps

module tb_divider_compare;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [39:0] numerator = '0;
    logic [15:0] denominator = '0;
    logic [4:0]  bits = 5'd24;
    logic        done_reference;
    logic [23:0] quotient_reference;
    logic        done;
    logic [23:0] quotient;

    divider_reference #(.NUMERATOR(40), .DENOMINATOR(16), .QUOTIENT(24)) reference (
        .clk(clk), .rst_n(rst_n), .start(start), .numerator(numerator), .denominator(denominator),
        .bits(bits), .done(done_reference), .quotient(quotient_reference));

    divider #(.NUMERATOR(40), .DENOMINATOR(16), .QUOTIENT(24)) candidate (
        .clk(clk), .rst_n(rst_n), .start(start), .numerator(numerator), .denominator(denominator),
        .bits(bits), .done(done), .quotient(quotient));

    integer      seed = 1;
    integer      first_seed;
    logic [39:0] last_numerator;
    logic [15:0] last_denominator;
    logic [4:0]  last_bits;
    longint      cycles = 2000000;
    longint      failures = 0;
    longint      divisions = 0;
    longint      saturated = 0;
    longint      per_bits [0:24];
    logic [63:0] limit;
    logic [63:0] draw;

    function automatic logic [63:0] random64();
        return {32'($random(seed)), 32'($random(seed))};
    endfunction

    // bits from 1 to 24, numerators below, at and above the saturation limit
    task automatic draw_inputs();
        bits = 5'(1 + ($unsigned($random(seed)) % 24));
        case ($unsigned($random(seed)) % 16)
            0: denominator = '0;
            1, 2: denominator = 16'(1 + ($unsigned($random(seed)) % 15));
            3: denominator = 16'hffff - 16'($unsigned($random(seed)) % 4);
            default: denominator = 16'($random(seed));
        endcase
        limit = 64'(denominator) << bits;
        draw = random64();
        case ($unsigned($random(seed)) % 8)
            0: numerator = 40'(draw);
            1: numerator = 40'(limit - 64'(draw[3:0]));
            2: numerator = 40'(limit + 64'(draw[3:0]));
            3: numerator = 40'(draw[5:0]);
            default: numerator = (limit == 0) ? 40'(draw) : 40'(draw % limit);
        endcase
    endtask

    task automatic compare(input longint cycle);
        if (done !== done_reference || quotient !== quotient_reference) begin
            failures++;
            if (failures <= 10)
                $display("cycle %0d: done %b quotient %h, reference done %b quotient %h (%0d / %0d, %0d bits)",
                         cycle, done, quotient, done_reference, quotient_reference, last_numerator,
                         last_denominator, last_bits);
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;
        for (int index = 0; index <= 24; index++)
            per_bits[index] = 0;
        #3 rst_n = 1'b1;
        for (longint cycle = 0; cycle < cycles; cycle++) begin
            // inputs change at the falling edge, outputs are compared before the rising one
            #5 clk = 1'b0;
            start = ($unsigned($random(seed)) % 20) == 0;
            draw_inputs();
            if (($unsigned($random(seed)) % 200000) == 0)
                rst_n = 1'b0;
            #2 compare(cycle);
            rst_n = 1'b1;
            #2 compare(cycle);
            #1 clk = 1'b1;
            if (start) begin
                last_numerator = numerator;
                last_denominator = denominator;
                last_bits = bits;
            end
            if (start && rst_n) begin
                divisions++;
                per_bits[bits]++;
                if (denominator == '0 || {1'b0, numerator} >= 41'(limit))
                    saturated++;
            end
        end
        $display("%0d cycles, %0d starts, %0d of them saturated, seed %0d", cycles, divisions, saturated, first_seed);
        for (int index = 1; index <= 24; index++)
            if (per_bits[index] == 0) begin
                failures++;
                $display("no division of %0d bits", index);
            end
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
