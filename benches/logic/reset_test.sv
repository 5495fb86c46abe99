`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 100;

    logic              ref_clk;
    logic              div_clk;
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
    logic              dco_en;
    logic [2:0]        p;
    logic [1:0]        s;
    logic [3:0]        state;
    logic              locked;
    logic              lock_lost;
    logic [2:0]        error_code;
    logic [4:0]        code;
    logic              early;
    logic [22:0]       integrator;
    logic [11:0]       kp;
    logic [11:0]       ki;
    logic [11:0]       trim_g;
    logic [7:0]        band_step;

    akita_logic dut (
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .rst_n               (rst_n),
        .word                (word),
        .ratio_p             (ratio_p),
        .ratio_s             (ratio_s),
        .band_override       (band_override),
        .band_value          (band_value),
        .integrator_override (integrator_override),
        .integrator_value    (integrator_value),
        .gain_override       (gain_override),
        .kp_value            (kp_value),
        .ki_value            (ki_value),
        .lock_lost_clear     (lock_lost_clear),
        .band                (band),
        .fine                (fine),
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
        .band_step           (band_step)
    );

    // every output bit in one vector, in port order
    logic [OUTPUT_BITS-1:0] outputs;
    bit   [OUTPUT_BITS-1:0] unknown;
    int                     checks;

    assign outputs = {band, fine, dco_en, p, s, state, locked, lock_lost, error_code, code, early, integrator, kp,
                      ki, trim_g, band_step};

    // bit by bit, since $isunknown misreads some concatenations in Icarus
    task automatic check(input string when);
        int count;

        count = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                unknown[k] = 1'b1;
                count++;
            end
        checks++;
        if (count != 0)
            $display("reset_test %s: %0d unknown output bits %b", when, count, outputs);
    endtask

    function automatic int total();
        int count;

        count = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            count += unknown[k];
        return count;
    endfunction

    // the registers start unknown; reset is asserted with both clocks stopped
    initial begin
        ref_clk = 1'b0;
        div_clk = 1'b0;
        rst_n = 1'b1;
        word = {1'b0, 16'h00ff};
        ratio_p = 3'd5;
        ratio_s = 2'd0;
        band_override = 1'b0;
        band_value = '0;
        integrator_override = 1'b0;
        integrator_value = '0;
        gain_override = 1'b0;
        kp_value = '0;
        ki_value = '0;
        lock_lost_clear = 1'b0;
        unknown = '0;
        checks = 0;

        #5;
        rst_n = 1'b0;
        #1;
        check("reset asserted, clocks stopped");

        repeat (8) begin
            #2 ref_clk = 1'b1;
            #2 ref_clk = 1'b0;
            check("reset asserted, clocks running");
        end

        #1 rst_n = 1'b1;
        fork
            repeat (40) begin
                #1.05 div_clk = 1'b1;
                #2 div_clk = 1'b0;
                #0.95;
            end
            repeat (40) begin
                #1 ref_clk = 1'b1;
                #1 check("after reset");
                #2 ref_clk = 1'b0;
            end
        join

        $display("reset_test output_bits %0d checks %0d unknown_outputs %0d", OUTPUT_BITS, checks, total());
        $finish;
    end

endmodule
