`timescale 1ns / 1ps

module tb_akita_regs_compare;

    logic        bus_clk = 1'b0;
    logic        bus_rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  state = '0;
    logic        locked = 1'b0;
    logic        lock_lost = 1'b0;
    logic [2:0]  error_code = '0;
    logic [4:0]  band = '0;
    logic [6:0]  fine = '0;
    logic [3:0]  fine_sub = '0;
    logic [7:0]  band_step = '0;
    logic [11:0] trim_g = '0;
    logic [11:0] kp = '0;
    logic [11:0] ki = '0;

    typedef struct packed {
        logic [31:0] prdata;
        logic        pready;
        logic        pslverr;
        logic        core_rst_n;
        logic [2:0]  ratio_p;
        logic [1:0]  ratio_s;
        logic        band_override;
        logic [4:0]  band_value;
        logic        integrator_override;
        logic [22:0] integrator_value;
        logic        gain_override;
        logic [11:0] kp_value;
        logic [11:0] ki_value;
        logic        lock_lost_clear;
    } outputs_t;

    outputs_t expected;
    outputs_t actual;

    akita_regs_reference reference (
        .bus_clk(bus_clk), .bus_rst_n(bus_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(expected.prdata), .pready(expected.pready), .pslverr(expected.pslverr),
        .ref_clk(ref_clk), .rst_n(rst_n), .core_rst_n(expected.core_rst_n), .ratio_p(expected.ratio_p),
        .ratio_s(expected.ratio_s), .band_override(expected.band_override), .band_value(expected.band_value),
        .integrator_override(expected.integrator_override), .integrator_value(expected.integrator_value),
        .gain_override(expected.gain_override), .kp_value(expected.kp_value), .ki_value(expected.ki_value),
        .lock_lost_clear(expected.lock_lost_clear), .state(state), .locked(locked), .lock_lost(lock_lost),
        .error_code(error_code), .band(band), .fine(fine), .fine_sub(fine_sub), .band_step(band_step), .trim_g(trim_g), .kp(kp), .ki(ki));

    akita_regs candidate (
        .bus_clk(bus_clk), .bus_rst_n(bus_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(actual.prdata), .pready(actual.pready), .pslverr(actual.pslverr),
        .ref_clk(ref_clk), .rst_n(rst_n), .core_rst_n(actual.core_rst_n), .ratio_p(actual.ratio_p),
        .ratio_s(actual.ratio_s), .band_override(actual.band_override), .band_value(actual.band_value),
        .integrator_override(actual.integrator_override), .integrator_value(actual.integrator_value),
        .gain_override(actual.gain_override), .kp_value(actual.kp_value), .ki_value(actual.ki_value),
        .lock_lost_clear(actual.lock_lost_clear), .state(state), .locked(locked), .lock_lost(lock_lost),
        .error_code(error_code), .band(band), .fine(fine), .fine_sub(fine_sub), .band_step(band_step), .trim_g(trim_g), .kp(kp), .ki(ki));

    integer seed = 1;
    integer first_seed;
    longint cycles = 2000000;
    longint failures = 0;
    longint reads = 0;
    longint writes = 0;
    longint errors = 0;
    longint clears = 0;

    task automatic compare(input longint step);
        if (actual !== expected) begin
            failures++;
            if (failures <= 10)
                $display("step %0d: %h, reference %h", step, actual, expected);
        end
    endtask

    // steps of 0.5 ns: bus_clk has a period of 7 ns and ref_clk of 10 ns, and the inputs change between their edges
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;
        #0.25;
        for (longint step = 0; step < cycles; step++) begin
            if (step % 7 == 0)
                bus_clk = !bus_clk;
            if (step % 10 == 3)
                ref_clk = !ref_clk;
            #0.25 compare(step);

            // APB transfers with random waits, mostly to the register map
            if (step % 14 == 1) begin
                if (psel && !penable) begin
                    penable = 1'b1;
                end else begin
                    reads += psel && penable && !pwrite;
                    writes += psel && penable && pwrite;
                    errors += psel && penable && expected.pslverr;
                    penable = 1'b0;
                    psel = ($unsigned($random(seed)) % 3) != 0;
                    pwrite = $random(seed);
                    paddr = ($unsigned($random(seed)) % 8 == 0) ? 6'($random(seed))
                                                                 : 6'(4 * ($unsigned($random(seed)) % 10));
                    case ($unsigned($random(seed)) % 4)
                        0: pwdata = 32'd16 + 32'($unsigned($random(seed)) % 9);
                        1: pwdata = 32'($random(seed)) & 32'h0000_00ff;
                        default: pwdata = $random(seed);
                    endcase
                    clears += psel && pwrite && paddr == 6'h14 && pwdata[5];
                end
            end

            // status changes at random reference cycles, and both resets pulse now and then
            if (step % 20 == 9) begin
                if (($unsigned($random(seed)) % 4) == 0)
                    {state, locked, lock_lost, error_code, band, fine, fine_sub, band_step, trim_g, kp, ki} = {$random(seed),
                                                                                                   $random(seed), $random(seed)};
                rst_n = ($unsigned($random(seed)) % 3000) != 0;
            end
            if (step % 14 == 5)
                bus_rst_n = ($unsigned($random(seed)) % 5000) != 0;
            #0.25 compare(step);
        end
        $display("%0d steps, %0d reads, %0d writes, %0d error responses, %0d clears, seed %0d", cycles, reads, writes,
                 errors, clears, first_seed);
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
