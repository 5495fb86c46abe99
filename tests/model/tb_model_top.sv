`timescale 1ps / 1fs

module tb_model_top;

    localparam real BUS_HALF_PS = 10.0;

    logic               ref_in;
    logic               rst_n;
    logic               bus_clk;
    logic               bus_rst_n;
    logic               psel;
    logic               penable;
    logic               pwrite;
    logic [5:0]         paddr;
    logic [31:0]        pwdata;
    logic [31:0]        prdata;
    logic               pready;
    logic               pslverr;
    logic               check_range;
    logic               clk_out;
    logic [4:0]         band;
    logic [6:0]         fine;
    logic [3:0]         fine_sub;
    logic               dco_en;
    logic [2:0]         p;
    logic [1:0]         s;
    logic [3:0]         state;
    logic               locked;
    logic               lock_lost;
    logic [2:0]         error_code;
    logic signed [4:0]  code;
    logic               early;
    logic [22:0]        integrator;
    logic [11:0]        kp;
    logic [11:0]        ki;
    logic [11:0]        trim_g;
    logic [7:0]         band_step;
    logic               ref_clk;
    logic               div_clk;
    logic               dco_clk;
    real                vdd;
    real                temp;
    real                period_ps;
    real                phase_ps;
    real                ref_rise_ps;
    real                div_rise_ps;
    real                dco_rise_ps;
    real                edge_offset_ps;
    int                 model_errors;

    int failures = 0;
    int checks = 0;

    ref_source source (
        .period_ps (period_ps),
        .phase_ps  (phase_ps),
        .clk       (ref_in)
    );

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

    `include "akita_bus_host.svh"

    task automatic check(input string name, input real got, input real low, input real high);
        checks++;
        if (got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0.3f, expected %0.3f to %0.3f", name, got, low, high);
        end else
            $display("ok   %s: %0.3f", name, got);
    endtask

    int output_rises;

    always @(posedge clk_out)
        output_rises++;

    // the offset of a cycle is read 1 ns after its reference edge
    task automatic settled_offset(output real offset);
        @(posedge ref_clk);
        #1500.0;
        offset = edge_offset_ps;
    endtask

    task automatic worst_code(input int cycles, output int worst);
        worst = 0;
        repeat (cycles) begin
            @(posedge ref_clk);
            #10.0;
            if (int'(code) > worst)
                worst = int'(code);
            if (-int'(code) > worst)
                worst = -int'(code);
        end
    endtask

    initial begin
        real offset;
        real start;
        int  worst;
        int  rises;

        vdd = 0.70;
        temp = 25.0;
        period_ps = 4000.0;
        phase_ps = 0.0;
        rst_n = 1'b0;
        check_range = 1'b0;
        output_rises = 0;
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;

        // band 9 of the test fit reaches 200 ps at fine 50, and g = 0.5 gives Kp 0.33 and Ki 0.005
        fork
            begin
                #(BUS_HALF_PS) bus_rst_n = 1'b1;
                bus_write(RATIO, 32'd20);
                bus_write(BAND, 32'd9);
                bus_write(INTEGRATOR, 32'd45 << 16);
                bus_write(GAINS, {4'd0, 12'd328, 4'd0, 12'd338});
                bus_write(CTRL, 32'b1110);
                if (rst_n !== 1'b0)
                    $fatal(1, "tb_model_top: reset released before the presets were written");
            end
            #10000.0 rst_n = 1'b1;
        join

        repeat (250) @(posedge ref_clk);
        check_range = 1'b1;
        worst_code(100, worst);
        check("largest |code| in lock", worst, 0.0, 1.0);
        settled_offset(offset);
        // the loop rests on the threshold between codes -1 and 0 (-0.5 ps), where its error changes sign
        check("edge offset in lock (ps)", offset, -4.5, 3.5);
        check("band", band, 9.0, 9.0);
        check("fine", fine, 49.0, 51.0);

        @(posedge ref_clk);
        #1.0;
        rises = output_rises;
        start = ref_rise_ps;
        repeat (16) @(posedge ref_clk);
        #1.0;
        check("clk_out rising edges in 16 reference cycles", output_rises - rises, 320.0, 320.0);
        check("ref_rise_ps follows the reference (ps)", ref_rise_ps - start, 64000.0 - 0.001, 64000.0 + 0.001);
        check("dco_rise_ps is recent (ps)", $realtime - dco_rise_ps, 0.0, 200.0);

        // a 24 ps later reference makes the divider edge 3 LSB early, and the logic sees it one cycle on
        @(posedge ref_clk);
        #500.0 phase_ps = 24.0;
        @(posedge ref_clk);
        #10.0;
        check("code at the stepped reference edge", code, -1.0, 1.0);
        @(posedge ref_clk);
        #10.0;
        check("code one cycle later", code, 2.0, 4.0);
        repeat (200) @(posedge ref_clk);
        settled_offset(offset);
        check("edge offset after the step (ps)", offset, -0.5, 7.5);

        check("model errors", model_errors, 0.0, 0.0);

        // a step far beyond the line reaches the error count
        @(posedge ref_clk);
        #500.0 phase_ps = 324.0;
        repeat (3) @(posedge ref_clk);
        #100.0;
        check("model errors after a 300 ps step", model_errors, 1.0, 1000.0);
        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
