`timescale 1ns / 1ps

module tb_akita_regs;

    localparam real BUS_HALF_PS = 5000.0;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [16:0]       word = 17'h000ff;
    logic              bus_clk = 1'b0;
    logic              bus_rst_n = 1'b0;
    logic              psel = 1'b0;
    logic              penable = 1'b0;
    logic              pwrite = 1'b0;
    logic [5:0]        paddr = '0;
    logic [31:0]       pwdata = '0;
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
    logic signed [4:0] code;
    logic              early;
    logic [22:0]       integrator;
    logic [11:0]       kp;
    logic [11:0]       ki;
    logic [11:0]       trim_g;
    logic [7:0]        band_step;

    int checks = 0;
    int failures = 0;

    akita_top dut (.*);

    always #2 ref_clk = ~ref_clk;
    always #(BUS_HALF_PS * 1ps) bus_clk = ~bus_clk;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %h, expected %h", what, got, want);
        end
    endtask

    `include "akita_bus_host.svh"

    task automatic write_expect(input logic [5:0] address, input logic [31:0] data, input logic want_error);
        logic [31:0] unused;
        logic error;
        bus_transfer(1'b1, address, data, unused, error);
        check($sformatf("error of a write of %h to %h", data, address), 32'(error), 32'(want_error));
    endtask

    task automatic read_expect(input logic [5:0] address, input logic [31:0] want, input logic want_error);
        logic [31:0] data;
        logic error;
        bus_transfer(1'b0, address, '0, data, error);
        check($sformatf("read of %h", address), data, want);
        check($sformatf("error of a read of %h", address), 32'(error), 32'(want_error));
    endtask

    task automatic settle_status();
        repeat (2) @(posedge ref_clk);
        repeat (3) @(posedge bus_clk);
    endtask

    initial begin
        #23 bus_rst_n = 1'b1;

        // reset values, and P and S read back from N
        read_expect(CTRL, 32'h0, 1'b0);
        read_expect(RATIO, {18'd0, 2'd0, 1'b0, 3'd5, 3'd0, 5'd20}, 1'b0);
        read_expect(BAND, 32'd16, 1'b0);
        read_expect(INTEGRATOR, 32'(64) << 16, 1'b0);
        read_expect(GAINS, 32'h0, 1'b0);
        read_expect(ID, 32'h414b_4631, 1'b0);

        // presets written while the loop is in reset reach the core's override inputs
        write_expect(RATIO, 32'd23, 1'b0);
        write_expect(BAND, 32'd7, 1'b0);
        write_expect(INTEGRATOR, 32'h55_4321, 1'b0);
        write_expect(GAINS, {4'd0, 12'd41, 4'd0, 12'd679}, 1'b0);
        write_expect(CTRL, 32'h0e, 1'b0);
        read_expect(RATIO, {18'd0, 2'd3, 1'b0, 3'd5, 3'd0, 5'd23}, 1'b0);
        read_expect(CTRL, 32'h0e, 1'b0);
        check("ratio_p", 32'(dut.core.ratio_p), 32'd5);
        check("ratio_s", 32'(dut.core.ratio_s), 32'd3);
        check("band_override", 32'(dut.core.band_override), 32'd1);
        check("band_value", 32'(dut.core.band_value), 32'd7);
        check("integrator_override", 32'(dut.core.integrator_override), 32'd1);
        check("integrator_value", 32'(dut.core.integrator_value), 32'h55_4321);
        check("gain_override", 32'(dut.core.gain_override), 32'd1);
        check("kp_value", 32'(dut.core.kp_value), 32'd679);
        check("ki_value", 32'(dut.core.ki_value), 32'd41);

        // ratios outside 16 to 24 are refused and leave N alone
        write_expect(RATIO, 32'd15, 1'b1);
        write_expect(RATIO, 32'd25, 1'b1);
        write_expect(RATIO, 32'd48, 1'b1);
        write_expect(RATIO, 32'd0, 1'b1);
        read_expect(RATIO, {18'd0, 2'd3, 1'b0, 3'd5, 3'd0, 5'd23}, 1'b0);
        write_expect(RATIO, 32'd16, 1'b0);
        write_expect(RATIO, 32'd24, 1'b0);
        read_expect(RATIO, {18'd0, 2'd0, 1'b0, 3'd6, 3'd0, 5'd24}, 1'b0);

        // unmapped addresses and read-only registers answer with an error
        read_expect(6'h28, 32'h0, 1'b1);
        read_expect(6'h3c, 32'h0, 1'b1);
        write_expect(6'h28, 32'hffff_ffff, 1'b1);
        write_expect(CODES, 32'h0, 1'b1);
        write_expect(TRIM, 32'h0, 1'b1);
        write_expect(GAINS_USED, 32'h0, 1'b1);
        write_expect(ID, 32'h0, 1'b1);
        read_expect(ID, 32'h414b_4631, 1'b0);

        // with HOLD low the loop leaves reset on the edge of rst_n
        @(negedge ref_clk);
        rst_n = 1'b1;
        #0.1;
        check("core reset follows rst_n", 32'(dut.core_rst_n), 32'd1);
        @(posedge ref_clk);
        #0.1;
        check("dco_en on the first edge", 32'(dco_en), 32'd1);
        check("band from the preset", 32'(band), 32'd7);
        settle_status();
        // fine and the bank move every cycle while the loop tracks, so only band and H are compared, and
        // the code of fine and the bank read together within a code of the core's
        begin
            logic [31:0] data;
            logic error;
            bus_transfer(1'b0, CODES, '0, data, error);
            check("band and H in CODES", data & 32'hf0ff_00ff, {8'd0, band_step, 8'd0, 8'd7});
            check("fine and bank in CODES within a code of the core",
                  32'($abs(data[14:8] + data[27:24] / 6.5 - (fine + fine_sub / 6.5)) <= 1.0), 1);
        end
        read_expect(GAINS_USED, {4'd0, ki, 4'd0, kp}, 1'b0);
        read_expect(TRIM, {20'd0, trim_g}, 1'b0);

        // HOLD puts the loop into reset at once
        write_expect(CTRL, 32'h0f, 1'b0);
        #0.1;
        check("core held", 32'(dut.core_rst_n), 32'd0);
        check("dco stopped while held", 32'(dco_en), 32'd0);

        // a pulse of rst_n leaves HOLD set and the loop in reset
        @(negedge ref_clk);
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (4) begin
            @(posedge ref_clk);
            #0.1;
            check("core held after a pulse of rst_n", 32'(dut.core_rst_n), 32'd0);
            check("dco stopped after a pulse of rst_n", 32'(dco_en), 32'd0);
        end
        read_expect(CTRL, 32'h0f, 1'b0);

        // the release waits two reference edges
        write_expect(CTRL, 32'h0e, 1'b0);
        #0.1;
        check("core held just after the release", 32'(dut.core_rst_n), 32'd0);
        @(posedge ref_clk);
        #0.1;
        check("core held one edge after the release", 32'(dut.core_rst_n), 32'd0);
        repeat (2) @(posedge ref_clk);
        #0.1;
        check("core released", 32'(dut.core_rst_n), 32'd1);

        // sticky loss of lock: read, a write of 0 keeps it, a write of 1 clears it
        force dut.core.lock_lost = 1'b1;
        settle_status();
        read_expect(STATUS, {21'd0, error_code, 2'b00, 1'b1, locked, state}, 1'b0);
        release dut.core.lock_lost;
        write_expect(STATUS, 32'h0, 1'b0);
        settle_status();
        check("lock_lost kept by a write of 0", 32'(lock_lost), 32'd1);
        write_expect(STATUS, 32'h20, 1'b0);
        settle_status();
        check("lock_lost cleared by a write of 1", 32'(lock_lost), 32'd0);
        read_expect(STATUS, {21'd0, error_code, 2'b00, 1'b0, locked, state}, 1'b0);

        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL time-out");
        $finish;
    end

endmodule
