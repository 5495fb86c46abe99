`timescale 1ps / 1fs

module spur_tb;

    localparam real PERIOD_PS = 4000.0;
    localparam real FIRST_EDGE_PS = 2000.0;
    localparam real RELEASE_PS = 20300.0;
    localparam real RECORD_DELAY_PS = 1500.0;

    // the register block has no delays, so the bus clock runs far above its 250 MHz rating
    localparam real BUS_HALF_PS = 10.0;

    logic              ref_in;
    logic              rst_n;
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
    logic              check_range;
    logic              clk_out;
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
    logic              ref_clk;
    logic              div_clk;
    logic              dco_clk;
    real               vdd;
    real               temp;
    real               ref_rise_ps;
    real               div_rise_ps;
    real               dco_rise_ps;
    real               edge_offset_ps;
    int                model_errors;

    akita_model_top top (
        .ref_in              (ref_in),
        .rst_n               (rst_n),
        .bus_clk             (bus_clk),
        .bus_rst_n           (bus_rst_n),
        .psel                (psel),
        .penable             (penable),
        .pwrite              (pwrite),
        .paddr               (paddr),
        .pwdata              (pwdata),
        .prdata              (prdata),
        .pready              (pready),
        .pslverr             (pslverr),
        .vdd                 (vdd),
        .temp                (temp),
        .tdc_check_range     (check_range),
        .clk_out             (clk_out),
        .band                (band),
        .fine                (fine),
        .fine_sub            (fine_sub),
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
        .band_step           (band_step),
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .dco_clk             (dco_clk),
        .ref_rise_ps         (ref_rise_ps),
        .div_rise_ps         (div_rise_ps),
        .dco_rise_ps         (dco_rise_ps),
        .edge_offset_ps      (edge_offset_ps),
        .model_errors        (model_errors)
    );

    string trace_path;
    string phase_path;
    int    band_value;
    int    kp_value;
    int    ki_value;
    real   lock_window_us;
    int    settle_cycles;
    int    record_cycles;
    int    trace_file;
    int    phase_file;
    bit    recording;
    int    recorded;

    `include "akita_bus_host.svh"

    // a steady reference: the spur runs look at the loop's own tones alone
    initial begin : reference
        longint index;

        ref_in = 1'b0;
        index = 0;
        forever begin
            #(FIRST_EDGE_PS + index * PERIOD_PS - $realtime);
            ref_in = 1'b1;
            #(PERIOD_PS / 2.0);
            ref_in = 1'b0;
            index++;
        end
    end

    always @(posedge ref_clk) begin : record
        realtime reference_edge;
        bit      this_cycle;

        reference_edge = $realtime;
        this_cycle = recording;
        #1.0;
        if (trace_file != 0)
            $fwrite(trace_file, "cycle %0.3f %0d %0d %0d %0d %0.5f %0d %0d\n", reference_edge / 1000.0, state,
                    band, fine, code, integrator / 65536.0, locked, lock_lost);
        if (this_cycle) begin
            #(RECORD_DELAY_PS);
            $fwrite(phase_file, "edge %0d %0.4f %0.4f\n", recorded, ref_rise_ps, div_rise_ps);
            recorded++;
        end
    end

    initial begin : run
        realtime released;
        realtime deadline;

        if (!$value$plusargs("trace=%s", trace_path) || !$value$plusargs("phase=%s", phase_path))
            $fatal(1, "spur_tb: no +trace=PATH or +phase=PATH");
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "spur_tb: no +vdd= or +temp=");
        if (!$value$plusargs("band=%d", band_value))
            $fatal(1, "spur_tb: no +band=");
        if (!$value$plusargs("kp=%d", kp_value) || !$value$plusargs("ki=%d", ki_value))
            $fatal(1, "spur_tb: no +kp= or +ki=");
        if (!$value$plusargs("settle=%d", settle_cycles) || !$value$plusargs("cycles=%d", record_cycles))
            $fatal(1, "spur_tb: no +settle= or +cycles=");
        if (!$value$plusargs("lock_window_us=%f", lock_window_us))
            lock_window_us = 10.0;
        trace_file = $fopen(trace_path, "w");
        phase_file = $fopen(phase_path, "w");
        if (trace_file == 0 || phase_file == 0)
            $fatal(1, "spur_tb: can't open %s or %s", trace_path, phase_path);
        recording = 1'b0;
        recorded = 0;
        check_range = 1'b0;
        rst_n = 1'b0;
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;

        // band and gains preset over the bus while in reset, N = 20. The integrator is left to
        // pull-in, because a preset integrator goes straight to tracking with whatever phase the
        // divider starts at, and the tracking gains take thousands of cycles to pull that in
        fork
            begin
                #(BUS_HALF_PS) bus_rst_n = 1'b1;
                bus_write(RATIO, 32'd20);
                bus_write(BAND, 32'(band_value));
                bus_write(GAINS, {4'd0, 12'(ki_value), 4'd0, 12'(kp_value)});
                bus_write(CTRL, 32'b1010);
                if (rst_n !== 1'b0)
                    $fatal(1, "spur_tb: reset released before the presets were written");
            end
            #(RELEASE_PS) rst_n = 1'b1;
        join
        released = $realtime;
        $fwrite(trace_file, "release %0.3f\n", released / 1000.0);
        deadline = released + lock_window_us * 1.0e6;
        fork
            wait (locked === 1'b1);
            #(deadline - $realtime);
        join_any
        disable fork;
        if (locked !== 1'b1) begin
            $display("spur_tb: no lock within %0.1f us of reset release, state %0d band %0d fine %0d",
                     lock_window_us, state, band, fine);
            finish_run();
        end
        $display("spur_tb: locked at %0.3f ns", $realtime / 1000.0);

        repeat (settle_cycles) @(posedge ref_clk);
        check_range = 1'b1;
        @(negedge ref_clk);
        recording = 1'b1;
        repeat (record_cycles) @(posedge ref_clk);
        @(negedge ref_clk);
        recording = 1'b0;
        #(2.0 * RECORD_DELAY_PS);
        finish_run();
    end

    task automatic finish_run();
        $display("spur_tb: status band %0d fine %0d state %0d locked %0d lock_lost %0d error_code %0d",
                 band, fine, state, locked, lock_lost, error_code);
        $display("spur_tb: gains trim_g %0d kp %0d ki %0d band_step %0d", trim_g, kp, ki, band_step);
        $display("spur_tb: model_errors %0d", model_errors);
        $fclose(trace_file);
        $fclose(phase_file);
        $finish;
    endtask

endmodule
