`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module akita_model_top (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic        bus_clk,
    input  logic        bus_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  real         vdd,
    input  real         temp,
    input  logic        tdc_check_range,
    output logic        clk_out,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic [3:0]  fine_sub,
    output logic        dco_en,
    output logic [2:0]  p,
    output logic [1:0]  s,
    output logic [3:0]  state,
    output logic        locked,
    output logic        lock_lost,
    output logic [2:0]  error_code,
    output logic signed [4:0] code,
    output logic        early,
    output logic [22:0] integrator,
    output logic [11:0] kp,
    output logic [11:0] ki,
    output logic [11:0] trim_g,
    output logic [7:0]  band_step,
    output logic        ref_clk,
    output logic        div_clk,
    output logic        dco_clk,
    output real         ref_rise_ps,
    output real         div_rise_ps,
    output real         dco_rise_ps,
    output real         edge_offset_ps,
    output int          model_errors
);

    import model_params_pkg::*;

    localparam real OFFSET_READ_PS = 1000.0;

    real         vss;
    logic        dco_div;
    logic [15:0] therm;
    logic        tdc_early;
    logic [16:0] word;

    assign vss = 0.0;

    refbuf_model refbuf (
        .ref_in  (ref_in),
        .ref_clk (ref_clk),
        .vdd     (vdd),
        .vss     (vss)
    );

    tdc_model tdc (
        .start       (div_clk),
        .stop        (ref_clk),
        .therm       (therm),
        .early       (tdc_early),
        .vdd         (vdd),
        .vss         (vss),
        .check_range (tdc_check_range)
    );

    retime_model retime (
        .d   ({tdc_early, therm}),
        .clk (ref_clk),
        .q   (word),
        .vdd (vdd),
        .vss (vss)
    );

    akita_top logic_top (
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

    dco_model dco (
        .band (band),
        .fine (fine),
        .fine_sub (fine_sub),
        .en   (dco_en),
        .clk  (dco_clk),
        .div  (dco_div),
        .vdd  (vdd),
        .vss  (vss),
        .temp (temp)
    );

    divider_model divider (
        .in      (dco_div),
        .p       (p),
        .s       (s),
        .div_clk (div_clk),
        .vdd     (vdd),
        .vss     (vss)
    );

    outdrv_model outdrv (
        .in  (dco_clk),
        .out (clk_out),
        .vdd (vdd),
        .vss (vss)
    );

    // edge times for a bench above
    initial begin
        ref_rise_ps = 0.0;
        div_rise_ps = 0.0;
        dco_rise_ps = 0.0;
        edge_offset_ps = 0.0;
    end

    always @(posedge ref_clk)
        ref_rise_ps = $realtime;

    always @(posedge div_clk)
        div_rise_ps = $realtime;

    always @(posedge dco_clk)
        dco_rise_ps = $realtime;

    // a divider edge up to OFFSET_READ_PS after the reference edge is still paired with it
    always @(posedge ref_clk) begin : offset
        realtime reference;

        reference = $realtime;
        #(OFFSET_READ_PS);
        edge_offset_ps = reference - div_rise_ps;
    end

    assign model_errors = errors;

endmodule
