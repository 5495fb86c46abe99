`timescale 1ns / 1ps

module akita_top (
    input  logic              ref_clk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic [16:0]       word,
    input  logic              bus_clk,
    input  logic              bus_rst_n,
    input  logic              psel,
    input  logic              penable,
    input  logic              pwrite,
    input  logic [5:0]        paddr,
    input  logic [31:0]       pwdata,
    output logic [31:0]       prdata,
    output logic              pready,
    output logic              pslverr,
    output logic [4:0]        band,
    output logic [6:0]        fine,
    output logic [3:0]        fine_sub,
    output logic              dco_en,
    output logic [2:0]        p,
    output logic [1:0]        s,
    output logic [3:0]        state,
    output logic              locked,
    output logic              lock_lost,
    output logic [2:0]        error_code,
    output logic signed [4:0] code,
    output logic              early,
    output logic [22:0]       integrator,
    output logic [11:0]       kp,
    output logic [11:0]       ki,
    output logic [11:0]       trim_g,
    output logic [7:0]        band_step
);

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

    akita_regs regs (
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
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .core_rst_n          (core_rst_n),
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
        .state               (state),
        .locked              (locked),
        .lock_lost           (lock_lost),
        .error_code          (error_code),
        .band                (band),
        .fine                (fine),
        .fine_sub            (fine_sub),
        .band_step           (band_step),
        .trim_g              (trim_g),
        .kp                  (kp),
        .ki                  (ki)
    );

    akita_logic core (
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .rst_n               (core_rst_n),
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
        .band_step           (band_step)
    );

endmodule
