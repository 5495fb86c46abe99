`timescale 1ps / 1fs

module tb_models;

    import model_params_pkg::*;

    int failures = 0;
    int checks = 0;

    task automatic check_real(input string name, input real got, input real want, input real tolerance);
        checks++;
        if (got > want + tolerance || got < want - tolerance) begin
            failures++;
            $display("FAIL %s: %0.4f, expected %0.4f", name, got, want);
        end else
            $display("ok   %s: %0.4f", name, got);
    endtask

    task automatic check_bits(input string name, input logic [31:0] got, input logic [31:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: %h, expected %h", name, got, want);
        end else
            $display("ok   %s: %h", name, got);
    endtask

    task automatic check_errors(input string name, input int errors_before, input int added);
        checks++;
        if (errors - errors_before != added) begin
            failures++;
            $display("FAIL %s: %0d model errors, expected %0d", name, errors - errors_before, added);
        end else
            $display("ok   %s: %0d model errors", name, errors - errors_before);
    endtask

    real vdd;
    real vss;
    real temp;

    // dco
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] fine_sub;
    logic       en;
    logic       dco_clk;
    logic       dco_div;

    dco_model dco (
        .band (band),
        .fine (fine),
        .fine_sub (fine_sub),
        .en   (en),
        .clk  (dco_clk),
        .div  (dco_div),
        .vdd  (vdd),
        .vss  (vss),
        .temp (temp)
    );

    task automatic dco_period(output real period);
        realtime first;

        repeat (4) @(posedge dco_clk);
        first = $realtime;
        @(posedge dco_clk);
        period = $realtime - first;
    endtask

    task automatic test_dco();
        realtime started;
        real     period;
        int      errors_before;
        int      rises;

        band = 5'd10;
        fine = 7'd0;
        fine_sub = 4'd0;
        en = 1'b0;
        #1000.0;
        check_bits("dco stopped while en is low", {31'd0, dco_clk}, 0);

        started = $realtime;
        en = 1'b1;
        @(posedge dco_clk);
        check_real("dco first rise after 3 cycles (ps)", $realtime - started, 600.0, 0.001);
        check_bits("dco div follows clk", {31'd0, dco_div}, 1);

        dco_period(period);
        check_real("dco band 10 fine 0 (ps)", period, 200.0, 0.001);
        fine = 7'd127;
        dco_period(period);
        check_real("dco band 10 fine 127 (ps)", period, 225.4, 0.001);
        fine = 7'd64;
        dco_period(period);
        check_real("dco band 10 fine 64 (ps)", period, 212.8, 0.001);
        // sub-LSB bits of 1/6.5, 2/6.5, 4/6.5 and 8/6.5 of a code at 0.2 ps a code
        fine_sub = 4'd1;
        dco_period(period);
        check_real("dco band 10 fine 64 sub 1 (ps)", period, 212.8 + 0.2 * 0.1538, 0.001);
        fine_sub = 4'd8;
        dco_period(period);
        check_real("dco band 10 fine 64 sub 8 (ps)", period, 212.8 + 0.2 * 1.2308, 0.001);
        fine_sub = 4'd15;
        dco_period(period);
        check_real("dco band 10 fine 64 sub 15 (ps)", period, 212.8 + 0.2 * 2.3077, 0.001);
        errors_before = errors;
        fine_sub = 4'bx000;
        dco_period(period);
        check_errors("dco unknown sub-LSB code asserts", errors_before, 1);
        check_real("dco holds its period on an unknown sub-LSB code (ps)", period, 212.8 + 0.2 * 2.3077, 0.001);
        fine_sub = 4'd0;

        fine = 7'd0;
        vdd = 0.75;
        dco_period(period);
        check_real("dco supply slope, 0.75 V (ps)", period, 180.0, 0.001);
        vdd = 0.70;
        temp = 125.0;
        dco_period(period);
        check_real("dco temperature slope, 125 degC (ps)", period, 210.0, 0.001);
        temp = 25.0;

        // half periods follow a code change at once
        @(posedge dco_clk);
        #10.0 fine = 7'd127;
        @(negedge dco_clk);
        @(posedge dco_clk);
        started = $realtime;
        @(posedge dco_clk);
        check_real("dco period right after a code change (ps)", $realtime - started, 225.4, 0.001);
        fine = 7'd0;

        errors_before = errors;
        band = 5'd0;
        repeat (20) @(posedge dco_clk);
        check_errors("dco 10 GHz is outside the fit", errors_before, 1);
        errors_before = errors;
        band = 5'd31;
        fine = 7'd127;
        repeat (20) @(posedge dco_clk);
        check_errors("dco 2.3 GHz is outside the fit", errors_before, 1);
        band = 5'd10;
        fine = 7'd0;
        repeat (4) @(posedge dco_clk);

        errors_before = errors;
        fine = 7'bxxx0000;
        dco_period(period);
        check_errors("dco unknown fine code asserts", errors_before, 1);
        check_real("dco holds its period on an unknown code (ps)", period, 200.0, 0.001);
        fine = 7'd0;
        errors_before = errors;
        en = 1'bx;
        #1.0;
        check_errors("dco unknown en asserts", errors_before, 1);

        en = 1'b0;
        #300.0;
        rises = 0;
        fork
            begin
                #2000.0;
            end
            begin
                forever begin
                    @(posedge dco_clk);
                    rises++;
                end
            end
        join_any
        disable fork;
        check_bits("dco stops when en falls", {31'd0, dco_clk}, 0);
        check_bits("dco gives no edge while stopped", rises, 0);
    endtask

    // divider, fed by a clean 200 ps clock
    logic       divider_in;
    logic [2:0] p;
    logic [1:0] s;
    logic       div_clk;
    bit         divider_run;

    divider_model divider (
        .in      (divider_in),
        .p       (p),
        .s       (s),
        .div_clk (div_clk),
        .vdd     (vdd),
        .vss     (vss)
    );

    realtime divider_in_rise;

    initial begin
        divider_in = 1'b0;
        wait (divider_run);
        forever begin
            #100.0 divider_in = 1'b1;
            divider_in_rise = $realtime;
            #100.0 divider_in = 1'b0;
        end
    end

    task automatic divider_cycle(output real period, output real high, output real delay);
        realtime rise;

        @(posedge div_clk);
        rise = $realtime;
        delay = $realtime - divider_in_rise;
        @(negedge div_clk);
        high = $realtime - rise;
        @(posedge div_clk);
        period = $realtime - rise;
    endtask

    task automatic test_divider();
        real period;
        real high;
        real delay;
        int  errors_before;

        p = 3'd4;
        s = 2'd0;
        divider_run = 1'b1;
        repeat (2) @(posedge div_clk);
        divider_cycle(period, high, delay);
        check_real("divider N = 16 (ps)", period, 3200.0, 0.001);
        check_real("divider delay (ps)", delay, 70.0, 0.001);
        check_real("divider high time, S = 0 (ps)", high, 800.0, 0.001);

        p = 3'd6;
        repeat (2) @(posedge div_clk);
        divider_cycle(period, high, delay);
        check_real("divider N = 24 (ps)", period, 4800.0, 0.001);

        p = 3'd5;
        s = 2'd3;
        repeat (2) @(posedge div_clk);
        divider_cycle(period, high, delay);
        check_real("divider N = 23 (ps)", period, 4600.0, 0.001);
        check_real("divider high time, S = 3 (ps)", high, 1000.0, 0.001);

        errors_before = errors;
        p = 3'd6;
        repeat (3) @(posedge div_clk);
        check_errors("divider N = 27 asserts", errors_before, 1);
        p = 3'd5;
        repeat (2) @(posedge div_clk);
        errors_before = errors;
        p = 3'd3;
        s = 2'd0;
        repeat (3) @(posedge div_clk);
        check_errors("divider P = 3 asserts", errors_before, 1);
        p = 3'd5;
        repeat (2) @(posedge div_clk);
        errors_before = errors;
        s = 2'bx1;
        #20000.0;
        check_errors("divider unknown S asserts", errors_before, 1);
        s = 2'd0;
        repeat (2) @(posedge div_clk);
        divider_run = 1'b0;
    endtask

    // tdc, driven edge by edge
    logic        start;
    logic        stop;
    logic [15:0] therm;
    logic        early;
    logic        check_range;

    tdc_model tdc (
        .start       (start),
        .stop        (stop),
        .therm       (therm),
        .early       (early),
        .vdd         (vdd),
        .vss         (vss),
        .check_range (check_range)
    );

    // start rises dt errors_before stop and stays high 800 ps, as div_clk does
    task automatic tdc_pair(input real dt);
        realtime stop_at;

        stop_at = $realtime + 1000.0;
        fork
            begin
                #(stop_at - dt - $realtime) start = 1'b1;
                #800.0 start = 1'b0;
            end
            begin
                #(stop_at - $realtime) stop = 1'b1;
                #2000.0 stop = 1'b0;
            end
        join
        #1000.0;
    endtask

    task automatic test_tdc();
        int errors_before;

        start = 1'b0;
        stop = 1'b0;
        check_range = 1'b1;
        #1000.0;

        errors_before = errors;
        tdc_pair(0.0);
        check_bits("tdc dt = 0 reads 8 ones", therm, 16'h00ff);
        check_bits("tdc dt = 0 early", early, 1);
        tdc_pair(24.0);
        check_bits("tdc dt = +3 LSB reads 11 ones", therm, 16'h07ff);
        check_bits("tdc dt = +3 LSB early", early, 1);
        tdc_pair(-24.0);
        check_bits("tdc dt = -3 LSB reads 5 ones", therm, 16'h001f);
        check_bits("tdc dt = -3 LSB early", early, 0);
        tdc_pair(-3.0);
        check_bits("tdc dt = -3 ps reads 7 ones", therm, 16'h007f);
        check_bits("tdc dt = -3 ps early", early, 0);
        tdc_pair(70.0);
        check_bits("tdc dt = +70 ps reads 16 ones", therm, 16'hffff);
        tdc_pair(-62.0);
        check_bits("tdc dt = -62 ps reads no ones", therm, 16'h0000);
        check_errors("tdc inside its range", errors_before, 0);

        errors_before = errors;
        tdc_pair(100.0);
        check_bits("tdc dt = +100 ps reads 16 ones", therm, 16'hffff);
        check_errors("tdc dt = +100 ps asserts", errors_before, 1);
        errors_before = errors;
        tdc_pair(-100.0);
        check_errors("tdc dt = -100 ps asserts", errors_before, 1);

        errors_before = errors;
        stop = 1'b1;
        #2000.0 stop = 1'b0;
        #1000.0;
        check_errors("tdc stop without a start edge asserts", errors_before, 1);
        check_bits("tdc missing start reads no ones", therm, 16'h0000);
        check_bits("tdc missing start early", early, 0);

        errors_before = errors;
        check_range = 1'b0;
        tdc_pair(300.0);
        check_errors("tdc range check disarmed", errors_before, 0);
        check_range = 1'b1;

        errors_before = errors;
        start = 1'bx;
        #1.0;
        check_errors("tdc unknown start asserts", errors_before, 1);
        start = 1'b0;
    endtask

    // with +tdc_memory and every split 4 ps (early 6 ps), dt = +1 ps lies between the two thresholds of
    // flop 7 (from below +1.5, from above -2.5) and of early (+2.0 and -4.0)
    task automatic test_tdc_memory();
        start = 1'b0;
        stop = 1'b0;
        check_range = 1'b1;
        #1000.0;

        tdc_pair(-62.0);
        tdc_pair(1.0);
        check_bits("tdc dt = +1 ps after a word of no ones reads 7 ones", therm, 16'h007f);
        check_bits("tdc dt = +1 ps after a word of no ones early", early, 0);
        tdc_pair(1.0);
        check_bits("tdc dt = +1 ps again reads 7 ones", therm, 16'h007f);
        tdc_pair(70.0);
        tdc_pair(1.0);
        check_bits("tdc dt = +1 ps after a full word reads 8 ones", therm, 16'h00ff);
        check_bits("tdc dt = +1 ps after a full word early", early, 1);
        tdc_pair(-2.0);
        check_bits("tdc dt = -2 ps after 8 ones reads 8 ones", therm, 16'h00ff);
        check_bits("tdc dt = -2 ps after early early", early, 1);
        tdc_pair(70.0);
        tdc_pair(4.5);
        check_bits("tdc dt = +4.5 ps after a full word reads 8 ones (flop 8 from above at +5.5 ps)", therm, 16'h00ff);
    endtask

    // retime, refbuf and outdrv delays
    logic [16:0] d;
    logic        retime_clk;
    logic [16:0] q;
    logic        ref_in;
    logic        ref_clk;
    logic        drive_in;
    logic        drive_out;

    retime_model retime (
        .d   (d),
        .clk (retime_clk),
        .q   (q),
        .vdd (vdd),
        .vss (vss)
    );

    refbuf_model refbuf (
        .ref_in  (ref_in),
        .ref_clk (ref_clk),
        .vdd     (vdd),
        .vss     (vss)
    );

    outdrv_model outdrv (
        .in  (drive_in),
        .out (drive_out),
        .vdd (vdd),
        .vss (vss)
    );

    task automatic test_delays();
        realtime launched;
        int      errors_before;

        retime_clk = 1'b1;
        d = 17'h1a5a5;
        #500.0 retime_clk = 1'b0;
        #29.9;
        check_bits("retime q errors_before its delay", q, 0);
        #0.2;
        check_bits("retime q after 30 ps", q, 32'h1a5a5);
        d = 17'h00001;
        #500.0 retime_clk = 1'b1;
        #100.0;
        check_bits("retime holds through a rising clk", q, 32'h1a5a5);

        ref_in = 1'b0;
        #100.0;
        launched = $realtime;
        ref_in = 1'b1;
        @(posedge ref_clk);
        check_real("refbuf delay (ps)", $realtime - launched, 25.0, 0.001);

        drive_in = 1'b0;
        #100.0;
        launched = $realtime;
        drive_in = 1'b1;
        @(posedge drive_out);
        check_real("outdrv delay (ps)", $realtime - launched, 15.0, 0.001);

        errors_before = errors;
        ref_in = 1'bx;
        #1.0;
        check_errors("refbuf unknown ref_in asserts", errors_before, 1);
        ref_in = 1'b0;
        errors_before = errors;
        d = 17'hxxxxx;
        #10.0 retime_clk = 1'b0;
        #10.0;
        check_errors("retime unknown d asserts", errors_before, 1);
    endtask

    initial begin
        vdd = 0.70;
        vss = 0.0;
        temp = 25.0;
        divider_run = 1'b0;
        #1.0;

        test_dco();
        test_divider();
        if ($test$plusargs("tdc_memory"))
            test_tdc_memory();
        else
            test_tdc();
        test_delays();

        $display("corner %s, %0d checks, %0d failures", corner, checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
