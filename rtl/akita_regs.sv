`timescale 1ns / 1ps

module akita_regs (
    input  logic        bus_clk,
    input  logic        bus_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    // the byte offset and pwdata above bit 27 are never decoded
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_clk,
    input  logic        rst_n,
    output logic        core_rst_n,
    output logic [2:0]  ratio_p,
    output logic [1:0]  ratio_s,
    output logic        band_override,
    output logic [4:0]  band_value,
    output logic        integrator_override,
    output logic [22:0] integrator_value,
    output logic        gain_override,
    output logic [11:0] kp_value,
    output logic [11:0] ki_value,
    output logic        lock_lost_clear,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic [2:0]  error_code,
    input  logic [4:0]  band,
    input  logic [6:0]  fine,
    input  logic [3:0]  fine_sub,
    input  logic [7:0]  band_step,
    input  logic [11:0] trim_g,
    input  logic [11:0] kp,
    input  logic [11:0] ki
);

    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] RATIO = 6'h04;
    localparam logic [5:0] BAND = 6'h08;
    localparam logic [5:0] INTEGRATOR = 6'h0c;
    localparam logic [5:0] GAINS = 6'h10;
    localparam logic [5:0] STATUS = 6'h14;
    localparam logic [5:0] CODES = 6'h18;
    localparam logic [5:0] TRIM = 6'h1c;
    localparam logic [5:0] GAINS_USED = 6'h20;
    localparam logic [5:0] ID = 6'h24;

    localparam logic [31:0] ID_VALUE = 32'h414b_4631;
    localparam int STATUS_WIDTH = 69;

    logic        hold;
    logic [4:0]  ratio;
    logic        clear_toggle;

    logic        access;
    logic        write;
    logic [5:0]  address;
    logic        mapped;
    logic        read_only;
    logic        ratio_bad;

    logic [1:0]  hold_sync;
    logic [2:0]  clear_sync;

    logic [STATUS_WIDTH-1:0] status_ref;
    logic [STATUS_WIDTH-1:0] status_meta;
    logic [STATUS_WIDTH-1:0] status_inverted;
    logic [3:0]  state_read;
    logic        locked_read;
    logic        lock_lost_read;
    logic [2:0]  error_read;
    logic [4:0]  band_read;
    logic [6:0]  fine_read;
    logic [3:0]  fine_sub_read;
    logic [7:0]  band_step_read;
    logic [11:0] trim_g_read;
    logic [11:0] kp_read;
    logic [11:0] ki_read;

    // decode
    assign access = psel && penable;
    assign write = access && pwrite;
    assign address = {paddr[5:2], 2'b00};
    assign mapped = address <= ID;
    assign read_only = address == CODES || address == TRIM || address == GAINS_USED || address == ID;
    // N is read from the whole low byte, so 48 is refused rather than taken as 16
    assign ratio_bad = address == RATIO && (pwdata[7:0] < 8'd16 || pwdata[7:0] > 8'd24);

    assign pready = 1'b1;
    assign pslverr = access && (!mapped || (pwrite && (read_only || ratio_bad)));

    // configuration, bus domain
    always_ff @(posedge bus_clk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            hold <= 1'b0;
            band_override <= 1'b0;
            integrator_override <= 1'b0;
            gain_override <= 1'b0;
            ratio <= 5'd20;
            band_value <= 5'd16;
            integrator_value <= 23'(64) << 16;
            kp_value <= '0;
            ki_value <= '0;
            clear_toggle <= 1'b0;
        end else if (write && !pslverr) begin
            case (address)
                CTRL: {gain_override, integrator_override, band_override, hold} <= pwdata[3:0];
                RATIO: ratio <= pwdata[4:0];
                BAND: band_value <= pwdata[4:0];
                INTEGRATOR: integrator_value <= pwdata[22:0];
                GAINS: {ki_value, kp_value} <= {pwdata[27:16], pwdata[11:0]};
                STATUS: if (pwdata[5]) clear_toggle <= !clear_toggle;
                default: ;
            endcase
        end
    end

    assign ratio_p = 3'(ratio >> 2);
    assign ratio_s = ratio[1:0];

    // HOLD resets the loop at once, whatever rst_n does, and only its release is synchronised to
    // ref_clk. The flops reset with rst_n, so with HOLD low the loop leaves reset on the edge of
    // rst_n itself, as it would without the register block.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            hold_sync <= '0;
        else
            hold_sync <= {hold_sync[0], hold};
    end

    assign core_rst_n = rst_n && !hold && !hold_sync[1];

    // write-one-to-clear of the sticky bit, as a toggle and one reference-cycle pulse
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            clear_sync <= '0;
        else
            clear_sync <= {clear_sync[1:0], clear_toggle};
    end

    assign lock_lost_clear = clear_sync[2] != clear_sync[1];

    // status into the bus domain, two flops a bit. The second flop holds the bit inverted: the kit's
    // flops have only an inverted output, so a flop that copies another needs an inverter otherwise.
    assign status_ref = {state, locked, lock_lost, error_code, band, fine, fine_sub, band_step, trim_g, kp, ki};

    always_ff @(posedge bus_clk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            status_meta <= '0;
            status_inverted <= '1;
        end else begin
            status_meta <= status_ref;
            status_inverted <= ~status_meta;
        end
    end

    assign {state_read, locked_read, lock_lost_read, error_read, band_read, fine_read, fine_sub_read, band_step_read,
            trim_g_read, kp_read, ki_read} = ~status_inverted;

    // read data
    always_comb begin
        prdata = '0;
        if (access && !pwrite && mapped) begin
            case (address)
                CTRL: prdata[3:0] = {gain_override, integrator_override, band_override, hold};
                RATIO: prdata = {18'd0, ratio_s, 1'b0, ratio_p, 3'd0, ratio};
                BAND: prdata[4:0] = band_value;
                INTEGRATOR: prdata[22:0] = integrator_value;
                GAINS: prdata = {4'd0, ki_value, 4'd0, kp_value};
                STATUS: prdata[10:0] = {error_read, 2'b00, lock_lost_read, locked_read, state_read};
                CODES: prdata = {4'd0, fine_sub_read, band_step_read, 1'b0, fine_read, 3'd0, band_read};
                TRIM: prdata[11:0] = trim_g_read;
                GAINS_USED: prdata = {4'd0, ki_read, 4'd0, kp_read};
                ID: prdata = ID_VALUE;
                default: ;
            endcase
        end
    end

endmodule
