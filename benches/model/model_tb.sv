`timescale 1ps / 1fs

module model_tb;

    localparam real PERIOD_PS = 4000.0;
    localparam real FIRST_EDGE_PS = 2000.0;
    localparam real RELEASE_PS = 20300.0;
    localparam real RECORD_DELAY_PS = 1500.0;
    localparam int  MAX_TONES = 64;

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

    // settings from plusargs
    string trace_path;
    string transfer_path;
    string tone_text;
    real   dither_ps;
    int    seed;
    real   lock_window_us;
    int    settle_cycles;
    int    measure_cycles;
    int    after_lock_cycles;
    int    tones [MAX_TONES];
    real   amplitudes [MAX_TONES];
    int    tone_count;

    int    trace_file;
    int    transfer_file;

    // modulation state, owned by the reference source
    bit    modulating;
    bit    done;
    int    tone;
    int    tone_cycle;
    int    edge_tone;
    int    edge_cycle;

    function automatic int tone_length(input int index);
        int periods;
        periods = (measure_cycles + tones[index] - 1) / tones[index];
        if (periods < 2)
            periods = 2;
        return settle_cycles + periods * tones[index];
    endfunction

    `include "akita_bus_host.svh"

    // +tones=M:A,M:A,... with M reference cycles a modulation period and A the amplitude in fs
    task automatic parse_tones();
        int  value;
        int  digits;
        int  period;
        byte character;
        tone_count = 0;
        value = 0;
        digits = 0;
        period = 0;
        for (int k = 0; k <= tone_text.len(); k++) begin
            character = k < tone_text.len() ? tone_text[k] : ",";
            if (character >= "0" && character <= "9") begin
                value = 10 * value + (character - "0");
                digits++;
            end else if (character == ":" && digits > 0 && period == 0) begin
                period = value;
                value = 0;
                digits = 0;
            end else if (character == "," && digits > 0 && period > 0 && tone_count < MAX_TONES) begin
                tones[tone_count] = period;
                amplitudes[tone_count] = value / 1000.0;
                tone_count++;
                period = 0;
                value = 0;
                digits = 0;
            end else
                $fatal(1, "model_tb: can't read +tones=%s", tone_text);
        end
        if (tone_count == 0)
            $fatal(1, "model_tb: no tones in +tones=%s", tone_text);
    endtask

    // reference: edge k at FIRST_EDGE_PS + k periods, plus the tone's phase while modulating
    initial begin : reference
        longint  index;
        realtime target;
        real     phase_ps;

        ref_in = 1'b0;
        modulating = 1'b0;
        done = 1'b0;
        tone = 0;
        tone_cycle = 0;
        edge_tone = -1;
        edge_cycle = 0;
        index = 0;
        wait (tone_count > 0);
        forever begin
            phase_ps = 0.0;
            edge_tone = -1;
            if (modulating && !done) begin
                phase_ps = amplitudes[tone] * $sin(2.0 * 3.14159265358979323846 * tone_cycle / tones[tone])
                           + dither_ps * ($random(seed) / 2147483648.0);
                edge_tone = tone;
                edge_cycle = tone_cycle;
                tone_cycle++;
                if (tone_cycle == tone_length(tone)) begin
                    tone_cycle = 0;
                    tone++;
                    if (tone == tone_count)
                        done = 1'b1;
                end
            end
            target = FIRST_EDGE_PS + index * PERIOD_PS + phase_ps;
            #(target - $realtime);
            ref_in = 1'b1;
            #(PERIOD_PS / 2.0);
            ref_in = 1'b0;
            index++;
        end
    end

    // one trace line a reference cycle, and one record a modulated cycle
    always @(posedge ref_clk) begin : record
        realtime reference_edge;
        int      this_tone;
        int      this_cycle;

        reference_edge = $realtime;
        this_tone = edge_tone;
        this_cycle = edge_cycle;
        #1.0;
        if (trace_file != 0)
            $fwrite(trace_file, "cycle %0.3f %0d %0d %0d %0d %0.5f %0d %0d\n", reference_edge / 1000.0, state,
                    band, fine, code, integrator / 65536.0, locked, lock_lost);
        if (this_tone >= 0) begin
            #(RECORD_DELAY_PS);
            $fwrite(transfer_file, "edge %0d %0d %0.4f %0.4f\n", tones[this_tone], this_cycle,
                    ref_rise_ps, div_rise_ps);
        end
    end

    always @(posedge lock_lost)
        if (rst_n === 1'b1)
            $display("model_tb: lock lost at %0.3f ns", $realtime / 1000.0);

    initial begin : run
        realtime released;
        realtime deadline;

        if (!$value$plusargs("trace=%s", trace_path))
            $fatal(1, "model_tb: no +trace=PATH");
        if (!$value$plusargs("transfer=%s", transfer_path))
            $fatal(1, "model_tb: no +transfer=PATH");
        if (!$value$plusargs("tones=%s", tone_text))
            $fatal(1, "model_tb: no +tones=M:A,M:A,...");
        if (!$value$plusargs("dither_ps=%f", dither_ps))
            dither_ps = 0.0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_tb: no +vdd=");
        if (!$value$plusargs("temp=%f", temp))
            $fatal(1, "model_tb: no +temp=");
        if (!$value$plusargs("lock_window_us=%f", lock_window_us))
            lock_window_us = 10.0;
        if (!$value$plusargs("settle=%d", settle_cycles))
            settle_cycles = 300;
        if (!$value$plusargs("measure=%d", measure_cycles))
            measure_cycles = 400;
        if (!$value$plusargs("after_lock=%d", after_lock_cycles))
            after_lock_cycles = 200;
        trace_file = $fopen(trace_path, "w");
        transfer_file = $fopen(transfer_path, "w");
        if (trace_file == 0 || transfer_file == 0)
            $fatal(1, "model_tb: can't open %s or %s", trace_path, transfer_path);
        check_range = 1'b0;
        rst_n = 1'b0;
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        parse_tones();

        // lock from reset, with N = 20 and no overrides written over the bus while in reset
        fork
            begin
                #(BUS_HALF_PS) bus_rst_n = 1'b1;
                bus_write(RATIO, 32'd20);
                bus_write(BAND, 32'd0);
                bus_write(INTEGRATOR, 32'd0);
                bus_write(GAINS, 32'd0);
                bus_write(CTRL, 32'd0);
                if (rst_n !== 1'b0)
                    $fatal(1, "model_tb: reset released before the presets were written");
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
            $display("model_tb: no lock within %0.1f us of reset release, state %0d band %0d fine %0d",
                     lock_window_us, state, band, fine);
            finish_run();
        end
        $display("model_tb: locked at %0.3f ns", $realtime / 1000.0);

        // transfer after trim, with the TDC range checked from here on
        repeat (after_lock_cycles) @(posedge ref_clk);
        check_range = 1'b1;
        for (int k = 0; k < tone_count; k++)
            $fwrite(transfer_file, "tone %0d %0.4f %0d %0d\n", tones[k], amplitudes[k], settle_cycles,
                    tone_length(k) - settle_cycles);
        @(negedge ref_in);
        modulating = 1'b1;
        wait (done);
        repeat (3) @(posedge ref_clk);
        #(2.0 * RECORD_DELAY_PS);
        finish_run();
    end

    task automatic finish_run();
        $display("model_tb: status band %0d fine %0d state %0d locked %0d lock_lost %0d error_code %0d",
                 band, fine, state, locked, lock_lost, error_code);
        $display("model_tb: gains trim_g %0d kp %0d ki %0d band_step %0d", trim_g, kp, ki, band_step);
        $display("model_tb: model_errors %0d", model_errors);
        $fclose(trace_file);
        $fclose(transfer_file);
        $finish;
    endtask

endmodule
