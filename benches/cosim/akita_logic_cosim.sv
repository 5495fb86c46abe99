`timescale 1ps / 1fs

module akita_logic_cosim (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [0:16] word,
    input  logic [0:2]  ratio_p,
    input  logic [0:1]  ratio_s,
    input  logic        band_override,
    input  logic [0:4]  band_value,
    input  logic        integrator_override,
    input  logic [0:22] integrator_value,
    input  logic        gain_override,
    input  logic [0:11] kp_value,
    input  logic [0:11] ki_value,
    input  logic        lock_lost_clear,
    output logic [0:4]  band,
    output logic [0:6]  fine,
    output logic [0:3]  fine_sub,
    output logic        dco_en,
    output logic [0:2]  p,
    output logic [0:1]  s
);

    localparam TRACE = "akita_logic.trace";
    localparam STATUS_FILE = "akita_logic.status";

    // the register block has no delays, so the host's bus clock has a 20 ps period, far above its
    // 250 MHz rating, to finish the presets well inside the decks' reset pulse of about 480 ps
    localparam real BUS_HALF_PS = 10.0;

    logic [16:0]       word_bits;
    logic [2:0]        ratio_p_bits;
    logic [1:0]        ratio_s_bits;
    logic [4:0]        band_value_bits;
    logic [22:0]       integrator_value_bits;
    logic [11:0]       kp_value_bits;
    logic [11:0]       ki_value_bits;
    logic [4:0]        band_bits;
    logic [6:0]        fine_bits;
    logic [3:0]        fine_sub_bits;
    logic [2:0]        p_bits;
    logic [1:0]        s_bits;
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
    integer            trace;
    integer            status;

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
    logic              loop_rst_n;
    bit                reset_seen;
    bit                presets_written;
    bit                presets_checked;
    bit                failed;

    // d_cosim hands over the first bit of every port first, so the ports ascend to match the netlist order
    for (genvar k = 0; k < 17; k++) begin : word_order
        assign word_bits[k] = word[k];
    end
    for (genvar k = 0; k < 3; k++) begin : ratio_p_order
        assign ratio_p_bits[k] = ratio_p[k];
        assign p[k] = p_bits[k];
    end
    for (genvar k = 0; k < 2; k++) begin : ratio_s_order
        assign ratio_s_bits[k] = ratio_s[k];
        assign s[k] = s_bits[k];
    end
    for (genvar k = 0; k < 5; k++) begin : band_order
        assign band_value_bits[k] = band_value[k];
        assign band[k] = band_bits[k];
    end
    for (genvar k = 0; k < 23; k++) begin : integrator_order
        assign integrator_value_bits[k] = integrator_value[k];
    end
    for (genvar k = 0; k < 12; k++) begin : gain_order
        assign kp_value_bits[k] = kp_value[k];
        assign ki_value_bits[k] = ki_value[k];
    end
    for (genvar k = 0; k < 7; k++) begin : fine_order
        assign fine[k] = fine_bits[k];
    end
    for (genvar k = 0; k < 4; k++) begin : fine_sub_order
        assign fine_sub[k] = fine_sub_bits[k];
    end

    // d_cosim sets every input to 0 before time zero, which the combinational loop reset of the product
    // top would take as a reset at time zero. Passed through a process, rst_n leaves the logic unknown
    // until the deck's own reset pulse, as it was with akita_logic alone
    always @(rst_n)
        loop_rst_n = rst_n;

    akita_top top (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (loop_rst_n),
        .word       (word_bits),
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
        .band       (band_bits),
        .fine       (fine_bits),
        .fine_sub   (fine_sub_bits),
        .dco_en     (dco_en),
        .p          (p_bits),
        .s          (s_bits),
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

    // ngspice runs on after the Verilog side has finished, so a failure also goes into the log as an
    // error line, which the loop bench rejects, and into both records, which no reader accepts
    task automatic fail(input string message);
        $display("Error: akita_logic_cosim: %s at %0.3f ns", message, $realtime / 1000.0);
        $fdisplay(trace, "error %s", message);
        $fdisplay(status, "error %s", message);
        $fflush(trace);
        $fflush(status);
        failed = 1'b1;
        $fatal(1, "akita_logic_cosim: %s", message);
    endtask

    `include "akita_bus_host.svh"

    task automatic host_write(input logic [5:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        logic        error;

        bus_access(1'b1, address, data, ignored, error);
        if (error !== 1'b0)
            fail($sformatf("register 0x%02h refused 0x%08h", address, data));
    endtask

    // the presets as bring-up writes them, with HOLD left low
    task automatic write_presets();
        bus_rst_n = 1'b1;
        host_write(RATIO, 32'(4 * ratio_p_bits + ratio_s_bits));
        host_write(BAND, 32'(band_value_bits));
        host_write(INTEGRATOR, 32'(integrator_value_bits));
        host_write(GAINS, {4'd0, ki_value_bits, 4'd0, kp_value_bits});
        host_write(CTRL, {28'd0, gain_override, integrator_override, band_override, 1'b0});
    endtask

    initial begin
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        trace = $fopen(TRACE, "w");
        status = $fopen(STATUS_FILE, "w");
        $fdisplay(trace, "# time_ns e early fine fine_sub integrator residue error_1 error_2 lfsr ",
                  "integrator_quarter held_before bank_offset bank_mode last_sub");
        $fdisplay(status, "# time_ns state locked lock_lost error_code band kp ki trim_g band_step");
        $fflush(trace);
        $fflush(status);
    end

    // host: presets on every reset pulse, and one write-one-to-clear of LOCK_LOST a rising edge of
    // lock_lost_clear out of reset
    initial begin : host
        forever begin
            @(negedge rst_n or posedge lock_lost_clear);
            if (rst_n !== 1'b1) begin
                reset_seen = 1'b1;
                presets_written = 1'b0;
                write_presets();
                presets_written = rst_n === 1'b0;
            end else begin
                host_write(STATUS, 32'h20);
            end
        end
    end

    // the loop must leave reset with exactly the presets of the input bits
    always @(posedge rst_n)
        if (reset_seen && !failed) begin
            if (!presets_written)
                fail("rst_n rose before the presets were written");
            else if (top.core.ratio_p !== ratio_p_bits || top.core.ratio_s !== ratio_s_bits
                     || top.core.band_override !== band_override || top.core.band_value !== band_value_bits
                     || top.core.integrator_override !== integrator_override
                     || top.core.integrator_value !== integrator_value_bits
                     || top.core.gain_override !== gain_override || top.core.kp_value !== kp_value_bits
                     || top.core.ki_value !== ki_value_bits || top.regs.hold !== 1'b0)
                fail("the loop left reset with presets other than its input bits");
            else
                presets_checked = 1'b1;
        end

    // one record for every rising edge out of reset, written once the edge has settled
    always @(posedge ref_clk) begin
        if (rst_n === 1'b1 && !failed) begin
            realtime edge_time;
            edge_time = $realtime;
            if (!presets_checked)
                fail("a reference edge came before a reset pulse had loaded the presets");
            #1;
            // a real conversion reads unknown bits as zero, so an unknown integrator is written as x, and
            // the filter's other state goes out as %0d, which writes x for an unknown value
            if (^integrator === 1'bx)
                $fdisplay(trace, "%.4f %0d %0d %0d %0d x %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_time / 1000.0,
                          code, early, fine_bits, fine_sub_bits, top.core.filter.residue, top.core.filter.error_1,
                          top.core.filter.error_2, top.core.filter.lfsr, top.core.filter.integrator_quarter,
                          top.core.filter.held_before, top.core.filter.bank_offset, top.core.filter.bank_mode,
                          top.core.filter.last_sub);
            else
                $fdisplay(trace, "%.4f %0d %0d %0d %0d %.10f %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_time / 1000.0,
                          code, early, fine_bits, fine_sub_bits, integrator / 65536.0, top.core.filter.residue,
                          top.core.filter.error_1, top.core.filter.error_2, top.core.filter.lfsr,
                          top.core.filter.integrator_quarter, top.core.filter.held_before,
                          top.core.filter.bank_offset, top.core.filter.bank_mode, top.core.filter.last_sub);
            $fdisplay(status, "%.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_time / 1000.0, state,
                      locked, lock_lost, error_code, band_bits, kp, ki, trim_g, band_step);
            $fflush(trace);
            $fflush(status);
        end
    end

endmodule
