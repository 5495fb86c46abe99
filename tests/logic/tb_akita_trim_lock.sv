`timescale 1ns / 1fs

module tb_akita_trim_lock;

    localparam logic [3:0] TRACK = 4'd8;
    localparam logic [3:0] LOCK = 4'd9;
    localparam logic [3:0] ERROR = 4'd15;
    localparam int BUDGET = 400;
    localparam real FIRST_EDGE = 1.05;
    localparam real START_PULSE = 0.87;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [16:0]       word = '0;
    logic [2:0]        ratio_p = 3'd5;
    logic [1:0]        ratio_s = 2'd0;
    logic              band_override = 1'b1;
    logic [4:0]        band_value = 5'd8;
    logic              integrator_override = 1'b1;
    logic [22:0]       integrator_value = 23'($rtoi(71.655 * 65536.0));
    logic              gain_override = 1'b0;
    logic [11:0]       kp_value = 12'd322;
    logic [11:0]       ki_value = 12'd312;
    logic              lock_lost_clear = 1'b0;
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

    akita_logic dut (.*);

    // dco period in ps, 200 ps at the preset, g = 20 fine_ps / lsb_ps = 0.52
    real lsb_ps = 6.75;
    real fine_ps = 0.1755;
    real base_ps = 200.0 - 0.1755 * 71.655;
    bit  continuous = 1'b0;
    bit  trace = 1'b0;
    real second_edge;
    real first_divide;

    real rises [4];
    real falls [4];
    int  pulses = 0;
    real ref_rise = 0.0;
    int  cycles = 0;
    int  tracked = 0;
    int  slipped = 0;
    int  lock_cycle = -1;

    initial begin
        continuous = $test$plusargs("continuous");
        trace = $test$plusargs("trace");
        second_edge = FIRST_EDGE + (continuous ? 4.0 : 12.875);
        first_divide = continuous ? 4.0 : 4.875;
        for (int k = 0; k < 4; k++) begin
            rises[k] = -1.0e9;
            falls[k] = -1.0e9;
        end
        #0.02 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
    end

    // reference as the loop deck makes it: one edge that starts the logic, then 250 MHz from an edge lined up
    // with the divider, or 250 MHz throughout with +continuous
    initial begin
        #FIRST_EDGE ref_clk = 1'b1;
        #2 ref_clk = 1'b0;
        #(second_edge - FIRST_EDGE - 2.0);
        forever begin
            ref_clk = 1'b1;
            #2 ref_clk = 1'b0;
            #2;
        end
    end

    always @(posedge ref_clk) begin
        ref_rise = $realtime;
        cycles++;
    end

    task automatic pulse_rise();
        div_clk = 1'b1;
        rises[(pulses + 1) % 4] = $realtime;
        falls[(pulses + 1) % 4] = 1.0e9;
        pulses++;
    endtask

    task automatic pulse_fall();
        div_clk = 1'b0;
        falls[pulses % 4] = $realtime;
    endtask

    // divider with its power-up pulse 0.87 ns after dco_en, as on the transistors, then one edge every 20 dco
    // periods, high for 4 of them
    initial begin
        wait (dco_en === 1'b1);
        #START_PULSE pulse_rise();
        #0.8 pulse_fall();
    end

    initial begin
        int count;
        int width;
        wait (dco_en === 1'b1);
        if (first_divide > 20.0 * (base_ps + fine_ps * fine) / 1000.0)
            #(first_divide - 20.0 * (base_ps + fine_ps * fine) / 1000.0);
        count = 0;
        width = 0;
        while (dco_en === 1'b1) begin
            #((base_ps + fine_ps * (fine + fine_sub / 6.5)) / 1000.0);
            count++;
            if (width > 0) begin
                width--;
                if (width == 0)
                    pulse_fall();
            end
            if (count == 20) begin
                count = 0;
                width = 4;
                pulse_rise();
            end
        end
    end

    function automatic bit div_level(input real at);
        for (int k = 0; k < 4; k++)
            if (rises[k] <= at && at < falls[k])
                return 1'b1;
        return 1'b0;
    endfunction

    // taps and early flop sample div_clk around the reference edge, retimed on the falling edge
    always @(negedge ref_clk) begin
        logic [15:0] taps;
        for (int k = 0; k < 16; k++)
            taps[k] = div_level(ref_rise - (k - 7.5) * lsb_ps / 1000.0);
        word <= {div_level(ref_rise), taps};
    end

    // what the flops take at the edge, read before they update
    always @(posedge ref_clk) begin
        if (trace)
            $display("%8.3f state %0d e %0d fine %0d offset %0d slip %b based %b fault %b quiet %0d locked %b",
                     $realtime, state, dut.code_now, fine, $signed(dut.detector.offset), dut.slip, dut.based,
                     dut.fault, dut.detect.quiet, locked);
        if (state == TRACK || state == LOCK) begin
            tracked++;
            if (dut.slip && dut.based)
                slipped++;
        end
        if (locked && lock_cycle < 0)
            lock_cycle = cycles;
    end

    initial begin
        wait (cycles == BUDGET || state == ERROR);
        #0.2;
        $display("tb_akita_trim_lock: %s reference, trim_g %0d kp %0d ki %0d, %0d cycles tracked, %0d with a slip, lock at cycle %0d",
                 continuous ? "continuous" : "paused", trim_g, kp, ki, tracked, slipped, lock_cycle);
        if (lock_cycle > 0 && error_code == 3'd0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
