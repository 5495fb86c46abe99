`timescale 1ns / 1ps

module loop_logic (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [16:0]       word,
    input  logic [11:0]       kp,
    input  logic [11:0]       ki,
    input  logic              preset_load,
    input  logic [4:0]        band_preset,
    input  logic [22:0]       integrator_preset,
    input  logic [2:0]        p_preset,
    input  logic [1:0]        s_preset,
    output logic [4:0]        band,
    output logic [6:0]        fine,
    output logic              dco_en,
    output logic [2:0]        p,
    output logic [1:0]        s,
    output logic [1:0]        status,
    output logic signed [4:0] code,
    output logic              early,
    output logic [22:0]       integrator
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] START = 2'd1;
    localparam logic [1:0] TRACK = 2'd2;

    logic signed [4:0] code_now;
    logic              load;
    logic              run;

    tdc_decode decode (
        .therm (word[15:0]),
        .early (word[16]),
        .code  (code_now)
    );

    assign load = preset_load && status == IDLE;
    assign run = status == TRACK;

    pi_filter filter (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .load       (load),
        .run        (run),
        .hold       (1'b0),
        .shift      (9'sd0),
        .preset     (integrator_preset),
        .code       (code_now),
        .kp         (kp),
        .ki         (ki),
        .fine       (fine),
        .integrator (integrator)
    );

    // the first word after the dco starts was sampled while it was stopped, so one edge is skipped
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            status <= IDLE;
            band <= 5'd16;
            p <= 3'd5;
            s <= 2'd0;
            dco_en <= 1'b0;
        end else if (load) begin
            status <= START;
            band <= band_preset;
            p <= p_preset;
            s <= s_preset;
            dco_en <= 1'b1;
        end else if (status == START) begin
            status <= TRACK;
        end
    end

    // code and early consumed at the last edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            early <= 1'b0;
        end else if (run) begin
            code <= code_now;
            early <= word[16];
        end
    end

endmodule
