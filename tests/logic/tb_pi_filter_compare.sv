`timescale 1ns / 1ps

module tb_pi_filter_compare;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic              run = 1'b0;
    logic              hold = 1'b0;
    logic              bank = 1'b0;
    logic signed [8:0] shift = '0;
    logic [22:0]       preset = '0;
    logic signed [4:0] code = '0;
    logic [11:0]       kp = '0;
    logic [11:0]       ki = '0;
    logic [6:0]        fine_reference;
    logic [3:0]        fine_sub_reference;
    logic [22:0]       integrator_reference;
    logic [6:0]        fine;
    logic [3:0]        fine_sub;
    logic [22:0]       integrator;

    pi_filter_reference reference (
        .clk(clk), .rst_n(rst_n), .load(load), .run(run), .hold(hold), .bank(bank), .shift(shift),
        .preset(preset), .code(code), .kp(kp), .ki(ki), .fine(fine_reference), .fine_sub(fine_sub_reference),
        .integrator(integrator_reference));

    pi_filter candidate (
        .clk(clk), .rst_n(rst_n), .load(load), .run(run), .hold(hold), .bank(bank), .shift(shift),
        .preset(preset), .code(code), .kp(kp), .ki(ki), .fine(fine), .fine_sub(fine_sub),
        .integrator(integrator));

    integer seed = 1;
    longint cycles = 2000000;
    longint failures = 0;
    longint moved = 0;
    longint clipped = 0;
    longint held = 0;

    // mostly a running bank with small codes, so the window, the recentring and the ends are all met
    task automatic draw_inputs();
        run = ($unsigned($random(seed)) % 16) != 0;
        load = ($unsigned($random(seed)) % 64) == 0;
        hold = ($unsigned($random(seed)) % 8) == 0;
        bank = ($unsigned($random(seed)) % 8) != 0;
        case ($unsigned($random(seed)) % 8)
            0: code = 5'($signed($unsigned($random(seed)) % 17) - 8);
            1: code = ($unsigned($random(seed)) % 2) ? 5'sd8 : -5'sd8;
            default: code = 5'($signed($unsigned($random(seed)) % 5) - 2);
        endcase
        shift = (($unsigned($random(seed)) % 32) == 0) ? 9'($signed($unsigned($random(seed)) % 191) - 95) : 9'sd0;
        case ($unsigned($random(seed)) % 4)
            0: preset = 23'($random(seed));
            1: preset = 23'($unsigned($random(seed)) % (23'd3 << 16));
            2: preset = (23'd124 << 16) + 23'($unsigned($random(seed)) % (23'd4 << 16));
            default: preset = 23'($unsigned($random(seed)) % (23'd128 << 16));
        endcase
        if (($unsigned($random(seed)) % 256) == 0) begin
            kp = 12'($random(seed));
            ki = 12'($random(seed));
        end
    endtask

    always #2 clk = ~clk;

    initial begin
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("cycles=%d", cycles)) ;
        kp = 12'd300;
        ki = 12'd290;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (longint cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            if (fine !== fine_reference || fine_sub !== fine_sub_reference || integrator !== integrator_reference) begin
                failures++;
                if (failures <= 10)
                    $display("FAIL cycle %0d: fine %0d/%0d fine_sub %0d/%0d integrator %0d/%0d", cycle, fine,
                             fine_reference, fine_sub, fine_sub_reference, integrator, integrator_reference);
            end
            if (fine !== candidate.fine_next) moved++;
            if (fine_sub == 4'd0 || fine_sub == 4'd15) clipped++;
            if (hold) held++;
            draw_inputs();
        end
        $display("pi_filter compare: %0d cycles, %0d failures, fine moved in %0d, bank at an end in %0d, held %0d",
                 cycles, failures, moved, clipped, held);
        if (failures == 0 && moved > 0 && clipped > 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
