`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 138;

    // the register block has no delays, so the bus clock runs far above its 250 MHz rating
    localparam real BUS_HALF_PS = 250.0;

    logic              ref_clk;
    logic              div_clk;
    logic              rst_n;
    logic [16:0]       word;
    logic              bus_clk;
    logic              bus_rst_n;
    logic              psel;
    logic              penable;
    logic              pwrite;
    logic [5:0]        paddr;
    logic [31:0]       pwdata;
    logic [31:0]       prdata;
    logic              pready;
    logic              pslverr;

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
    logic [4:0]        code;
    logic              early;
    logic [22:0]       integrator;
    logic [11:0]       kp;
    logic [11:0]       ki;
    logic [11:0]       trim_g;
    logic [7:0]        band_step;

    akita_top dut (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .word       (word),
        .bus_clk    (bus_clk),
        .bus_rst_n  (bus_rst_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .band       (band),
        .fine       (fine),
        .fine_sub   (fine_sub),
        .dco_en     (dco_en),
        .p          (p),
        .s          (s),
        .state      (state),
        .locked     (locked),
        .lock_lost  (lock_lost),
        .error_code (error_code),
        .code       (code),
        .early      (early),
        .integrator (integrator),
        .kp         (kp),
        .ki         (ki),
        .trim_g     (trim_g),
        .band_step  (band_step)
    );

    // every output bit in one vector, in port order
    logic [OUTPUT_BITS-1:0] outputs;
    bit   [OUTPUT_BITS-1:0] unknown;
    int                     checks;

    assign outputs = {prdata, pready, pslverr, band, fine, fine_sub, dco_en, p, s, state, locked, lock_lost, error_code, code,
                      early, integrator, kp, ki, trim_g, band_step};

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

    `include "akita_bus_host.svh"

    // one transfer, checked in its access phase, while prdata and pslverr are driven
    task automatic checked_access(input logic write, input logic [5:0] address, input logic [31:0] data,
                                  input string when);
        bus_begin(write, address, data);
        check(when);
        if (pslverr === 1'b1)
            $fatal(1, "reset_test %s: register 0x%02h gave an error response", when, address);
        bus_end();
    endtask

    function automatic int total();
        int count;

        count = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            count += unknown[k];
        return count;
    endfunction

    // HOLD with pulses of rst_n

    localparam logic [2:0] RESET_P = 3'd5;
    localparam logic [1:0] RESET_S = 2'd0;
    localparam int HELD_RATIO = 18;

    int held_edges;
    int escaped;
    int hold_kept;
    int released;

    // one reference cycle; the loop's outputs are read 1 ns after the rising edge
    task automatic held_cycle();
        #1 ref_clk = 1'b1;
        #1;
        held_edges++;
        if (dco_en !== 1'b0 || p !== RESET_P || s !== RESET_S || state !== 4'd0) begin
            escaped++;
            $display("reset_test hold_pulse: loop out of reset at %0t, dco_en %b p %0d s %0d state %0d", $time,
                     dco_en, p, s, state);
        end
        #2 ref_clk = 1'b0;
    endtask

    // HOLD is a bus register that only bus_rst_n clears, so it stays set through every pulse of rst_n.
    // The ratio written differs from the reset value of p and s, so one cycle out of reset shows on them.
    task automatic hold_pulse();
        logic [31:0] data;
        logic        error;

        checked_access(1'b1, RATIO, 32'(HELD_RATIO), "ratio write before hold");
        checked_access(1'b1, CTRL, 32'd1, "hold set");
        repeat (4) held_cycle();

        // a pulse between two edges, then one across an edge
        #0.5 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (8) held_cycle();
        rst_n = 1'b0;
        repeat (2) held_cycle();
        #2.5 rst_n = 1'b1;
        repeat (8) held_cycle();

        bus_access(1'b0, CTRL, 32'd0, data, error);
        hold_kept = data[0] === 1'b1 && error === 1'b0;

        // cleared, the loop leaves reset within three edges and takes the ratio written
        checked_access(1'b1, CTRL, 32'd0, "hold cleared");
        released = 0;
        for (int k = 0; k < 3 && released == 0; k++) begin
            #1 ref_clk = 1'b1;
            #1;
            if (dco_en === 1'b1 && p === 3'(HELD_RATIO / 4) && s === 2'(HELD_RATIO % 4))
                released = 1;
            #2 ref_clk = 1'b0;
        end
    endtask

    // the registers start unknown; both resets are asserted with every clock stopped, and the presets
    // are written over the bus while the reference runs
    initial begin
        ref_clk = 1'b0;
        div_clk = 1'b0;
        rst_n = 1'b1;
        word = {1'b0, 16'h00ff};
        bus_clk = 1'b0;
        bus_rst_n = 1'b1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        unknown = '0;
        checks = 0;

        #5;
        rst_n = 1'b0;
        bus_rst_n = 1'b0;
        #1;
        check("reset asserted, clocks stopped");

        fork
            repeat (8) begin
                #2 ref_clk = 1'b1;
                #2 ref_clk = 1'b0;
                check("reset asserted, clocks running");
            end
            begin
                #1 bus_rst_n = 1'b1;
                checked_access(1'b1, RATIO, 32'd20, "preset write in reset");
                checked_access(1'b1, BAND, 32'd0, "preset write in reset");
                checked_access(1'b1, INTEGRATOR, 32'd0, "preset write in reset");
                checked_access(1'b1, GAINS, 32'd0, "preset write in reset");
                checked_access(1'b1, CTRL, 32'd0, "preset write in reset");
            end
        join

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

        for (logic [5:0] address = CTRL; address <= ID; address += 4)
            checked_access(1'b0, address, 32'd0, "register read after reset");

        hold_pulse();

        $display("reset_test output_bits %0d checks %0d unknown_outputs %0d", OUTPUT_BITS, checks, total());
        $display("reset_test hold_pulse edges %0d escaped %0d hold_kept %0d released %0d", held_edges, escaped,
                 hold_kept, released);
        $finish;
    end

endmodule
