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
    output logic        dco_en,
    output logic [0:2]  p,
    output logic [0:1]  s
);

    localparam TRACE = "akita_logic.trace";
    localparam STATUS = "akita_logic.status";

    logic [16:0]       word_bits;
    logic [2:0]        ratio_p_bits;
    logic [1:0]        ratio_s_bits;
    logic [4:0]        band_value_bits;
    logic [22:0]       integrator_value_bits;
    logic [11:0]       kp_value_bits;
    logic [11:0]       ki_value_bits;
    logic [4:0]        band_bits;
    logic [6:0]        fine_bits;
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

    akita_logic core (
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .rst_n               (rst_n),
        .word                (word_bits),
        .ratio_p             (ratio_p_bits),
        .ratio_s             (ratio_s_bits),
        .band_override       (band_override),
        .band_value          (band_value_bits),
        .integrator_override (integrator_override),
        .integrator_value    (integrator_value_bits),
        .gain_override       (gain_override),
        .kp_value            (kp_value_bits),
        .ki_value            (ki_value_bits),
        .lock_lost_clear     (lock_lost_clear),
        .band                (band_bits),
        .fine                (fine_bits),
        .dco_en              (dco_en),
        .p                   (p_bits),
        .s                   (s_bits),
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

    initial begin
        trace = $fopen(TRACE, "w");
        status = $fopen(STATUS, "w");
        $fdisplay(trace, "# time_ns e early fine integrator");
        $fdisplay(status, "# time_ns state locked lock_lost error_code band kp ki trim_g band_step");
        $fflush(trace);
        $fflush(status);
    end

    // one record for every rising edge out of reset, written once the edge has settled
    always @(posedge ref_clk) begin
        if (rst_n === 1'b1) begin
            realtime edge_time;
            edge_time = $realtime;
            #1;
            // a real conversion reads unknown bits as zero, so an unknown integrator is written as x
            if (^integrator === 1'bx)
                $fdisplay(trace, "%.4f %0d %0d %0d x", edge_time / 1000.0, code, early, fine_bits);
            else
                $fdisplay(trace, "%.4f %0d %0d %0d %.10f", edge_time / 1000.0, code, early, fine_bits,
                          integrator / 65536.0);
            $fdisplay(status, "%.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_time / 1000.0, state,
                      locked, lock_lost, error_code, band_bits, kp, ki, trim_g, band_step);
            $fflush(trace);
            $fflush(status);
        end
    end

endmodule
