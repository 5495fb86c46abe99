`timescale 1ns / 1ps

module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              run,
    input  logic              hold,
    input  logic              bank,
    input  logic signed [8:0] shift,
    input  logic [22:0]       preset,
    input  logic signed [4:0] code,
    input  logic [11:0]       kp,
    input  logic [11:0]       ki,
    output logic [6:0]        fine,
    output logic [3:0]        fine_sub,
    output logic [22:0]       integrator
);

    localparam int FRACTION = 16;
    localparam logic [22:0] INTEGRATOR_MAX = 23'(127) << FRACTION;
    localparam logic [22:0] INTEGRATOR_RESET = 23'(64) << FRACTION;

    // sub-LSB units carry 11 fraction bits, a fine code is 13/2 units
    localparam int UNIT_FRACTION = 11;
    localparam int CODE_FRACTION = UNIT_FRACTION - 1;

    // fine stays while the integrator lies 2.5 to 12.5 units above it (5/13 to 25/13 of a code)
    localparam logic signed [25:0] WINDOW_LOW = 26'sd25206;
    localparam logic signed [25:0] WINDOW_HIGH = 26'sd126031;

    // the bank carries the target from -2 to 17 units above fine, clipped to its ends (-4/13 to 34/13 of a code)
    localparam logic signed [25:0] SWING_LOW = -26'sd20165;
    localparam logic signed [25:0] SWING_HIGH = 26'sd171402;

    // 17/26 of a code, so that round(x - 15/13) = floor(x - 17/26)
    localparam logic signed [25:0] CENTRE = 26'sd42850;

    // 16.25 units, as far as the target is carried when fine sits at an end of its range
    localparam logic signed [25:0] OFFSET_MAX = 26'sd163840;

    localparam logic signed [19:0] OFFSET_CODE_MAX = 20'(OFFSET_MAX >>> (FRACTION - CODE_FRACTION));

    localparam logic signed [13:0] ERROR_LIMIT = 14'sd1 <<< UNIT_FRACTION;
    localparam logic [14:0] LFSR_SEED = 15'h4a5d;

    // what the bank does in the cycle after an edge
    localparam logic [1:0] BANK_CLEAR = 2'd0;
    localparam logic [1:0] BANK_STEP = 2'd1;
    localparam logic [1:0] BANK_KEEP = 2'd2;

    logic [1:0]         quarters;
    logic signed [19:0] proportional;
    logic signed [19:0] step;
    logic signed [27:0] accumulated_quarter;
    logic [1:0]         integrator_quarter;
    logic [1:0]         integrator_quarter_next;
    logic signed [25:0] base;
    logic signed [25:0] sum;
    logic signed [25:0] target;
    logic signed [25:0] accumulated;
    logic signed [25:0] dithered;
    logic [15:0]        residue;
    logic [15:0]        residue_in;
    logic [16:0]        residue_sum;
    logic               held_before;
    logic [6:0]         fine_next;
    logic [6:0]         preset_fine;
    logic [22:0]        integrator_next;

    logic signed [25:0] reference;
    logic signed [25:0] base_above;
    logic               keep;
    logic signed [25:0] base_lowered;
    logic signed [25:0] settled;
    logic signed [25:0] anchor;
    logic [6:0]         anchor_fine;
    logic signed [25:0] settled_offset;
    logic signed [25:0] anchor_offset;
    logic signed [25:0] carried;
    logic               fits;
    logic signed [25:0] target_lowered;
    logic signed [25:0] recentred;
    logic [6:0]         recentred_fine;
    logic signed [25:0] recentred_offset;
    logic signed [19:0] dither;
    logic signed [19:0] feedback;
    logic [6:0]         bank_fine;
    logic signed [25:0] offset;
    logic signed [19:0] bank_offset;
    logic [1:0]         bank_mode;
    logic [3:0]         last_sub;
    logic [17:0]        offset_code;
    logic signed [13:0] error_1;
    logic signed [13:0] error_2;
    logic signed [19:0] quantizer_in;
    logic signed [19:0] level;
    logic [3:0]         sub_next;
    logic signed [19:0] error_full;
    logic signed [13:0] error_next;
    logic [14:0]        lfsr;

    // in the bank's states the error is the code plus half a code, so the phase settles on the threshold
    // between codes -1 and 0 with a sign either side instead of drifting inside code 0. The two levels
    // next to that threshold are halved to -1/4 and +1/4, which halves the limit cycle left in lock.
    // quarters is the error less four times the code, in quarter codes.
    assign quarters = !bank ? 2'd0 : (code == 5'sd0) ? 2'd1 : (code == -5'sd1) ? 2'd3 : 2'd2;

    // kp carries 10 fraction bits and ki 16, two more each in the products, and the integrator 16 with
    // two more kept inside
    assign proportional = (20'($signed({1'b0, kp}) * code) <<< 2) + 20'({1'b0, kp} * quarters);
    assign step = (20'($signed({1'b0, ki}) * code) <<< 2) + 20'({1'b0, ki} * quarters);

    // shift moves fine and the integrator together by whole codes (band hop, trim ramps)
    assign base = $signed({3'b000, integrator}) + (26'(shift) <<< FRACTION);
    assign sum = base + (26'(proportional) <<< (FRACTION - 12));
    assign accumulated_quarter = $signed({base, integrator_quarter}) + 28'(step);
    assign accumulated = 26'(accumulated_quarter >>> 2);
    assign target = hold ? base : sum;

    // without the bank the fraction is rounded, and a held loop (trim ramps, band-step readings) spreads
    // the integrator's fraction by first-order feedback from half a code in its first held cycle
    assign residue_in = (hold && !held_before) ? 16'h8000 : residue;
    assign residue_sum = 17'(target[FRACTION-1:0]) + 17'(hold ? residue_in : 16'h8000);
    assign dithered = (target >>> FRACTION) + $signed({25'd0, residue_sum[FRACTION]});

    // bank: fine keeps its place, moved by the shift, while the integrator stays inside the window, and is
    // otherwise set to round(integrator - 15/13), which puts the integrator 4.25 to 10.75 units up the
    // bank, about its middle. The proportional term is left out of that choice, since a code of -2 or +1
    // swings it by 3 to 4 units and every fine move lands on the fine bank's weight errors. The bank
    // carries the proportional term on top, clipped at its ends when it leaves them by up to 2 units.
    // Beyond that fine is recentred on the whole target, as a large error needs its proportional step.
    assign reference = $signed({19'd0, fine}) + 26'(shift);
    assign base_above = base - (reference <<< FRACTION);
    assign keep = base_above >= WINDOW_LOW && base_above <= WINDOW_HIGH;
    assign base_lowered = base - CENTRE;
    assign settled = base_lowered >>> FRACTION;
    assign anchor = keep ? reference : settled;
    assign anchor_fine = (anchor < 0) ? 7'd0 : (anchor > 26'sd127) ? 7'd127 : 7'(anchor);

    // The code arrives half a reference period before the edge, so the offsets above both candidates for
    // fine are formed side by side, each from its own rounding, rather than by a subtraction after the
    // choice. The offset of x above round(x - 15/13) is the fraction of x - 17/26, plus 17/26.
    assign settled_offset = $signed({10'd0, base_lowered[FRACTION-1:0]}) + CENTRE;
    assign anchor_offset = (anchor < 0) ? base
                         : (anchor > 26'sd127) ? base - (26'sd127 <<< FRACTION)
                         : keep ? base_above
                         : settled_offset;
    assign carried = hold ? anchor_offset : anchor_offset + (26'(proportional) <<< (FRACTION - 12));
    assign fits = carried >= SWING_LOW && carried <= SWING_HIGH;

    assign target_lowered = target - CENTRE;
    assign recentred = target_lowered >>> FRACTION;
    assign recentred_fine = (recentred < 0) ? 7'd0 : (recentred > 26'sd127) ? 7'd127 : 7'(recentred);
    assign recentred_offset = (recentred < 0) ? target
                            : (recentred > 26'sd127) ? target - (26'sd127 <<< FRACTION)
                            : $signed({10'd0, target_lowered[FRACTION-1:0]}) + CENTRE;

    assign bank_fine = fits ? anchor_fine : recentred_fine;
    assign offset = fits ? carried : recentred_offset;

    // The bank's code is formed from the offset registered at the edge, in the half period after it, which
    // takes the quantizer out of the path from word. Its errors and LFSR follow one edge later. The bank's
    // target in units is 13/2 of the offset.
    assign offset_code = (bank_offset < 0) ? 18'd0
                       : (bank_offset > OFFSET_CODE_MAX) ? 18'(OFFSET_CODE_MAX)
                       : 18'(bank_offset);

    // second-order error feedback, so the bank's error reaches the DCO shaped by (1 - 1/z)^2. The one-bit
    // dither of a quarter unit either way breaks up the patterns of a still target. The errors are
    // limited to one unit, which only acts when the bank clips at an end.
    assign dither = lfsr[0] ? 20'sd1536 : 20'sd512;
    assign feedback = 20'(error_1 <<< 1) - 20'(error_2) + dither;
    assign quantizer_in = $signed({2'b00, offset_code} <<< 3) + $signed({2'b00, offset_code} <<< 2)
                        + $signed({2'b00, offset_code}) + feedback;
    assign level = quantizer_in >>> UNIT_FRACTION;
    assign sub_next = (level < 0) ? 4'd0 : (level > 20'sd15) ? 4'd15 : 4'(level);

    // inside the bank the error is the quantizer's remainder less the dither
    assign error_full = (level < 0) ? quantizer_in - dither
                      : (level > 20'sd15) ? quantizer_in - dither - (20'sd15 <<< UNIT_FRACTION)
                      : $signed({9'd0, quantizer_in[UNIT_FRACTION-1:0]}) - dither;
    assign error_next = (error_full > 20'(ERROR_LIMIT)) ? ERROR_LIMIT
                      : (error_full < -20'(ERROR_LIMIT)) ? -ERROR_LIMIT
                      : 14'(error_full);

    assign fine_next = bank ? bank_fine
                     : (dithered < 0) ? 7'd0
                     : (dithered > 26'sd127) ? 7'd127
                     : 7'(dithered);

    assign integrator_next = (accumulated < 0) ? '0
                           : (accumulated > $signed({3'b000, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                           : 23'(accumulated);
    assign integrator_quarter_next = (accumulated < 0 || integrator_next == INTEGRATOR_MAX) ? 2'd0
                                   : accumulated_quarter[1:0];

    // round half up, and the top code stays 127
    assign preset_fine = (preset >= INTEGRATOR_MAX) ? 7'd127
                       : 7'((preset + (23'd1 << (FRACTION - 1))) >> FRACTION);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 16'h8000;
            held_before <= 1'b0;
        end else if (run && !load) begin
            residue <= residue_sum[FRACTION-1:0];
            held_before <= hold;
        end else begin
            residue <= 16'h8000;
            held_before <= 1'b0;
        end
    end

    // x^15 + x^14 + 1, stepped after every cycle that drives the bank
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= LFSR_SEED;
        else if (bank_mode == BANK_STEP)
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // driven, kept, or 0 with the errors cleared outside the bank's states
    assign fine_sub = (bank_mode == BANK_STEP) ? sub_next : (bank_mode == BANK_KEEP) ? last_sub : 4'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bank_offset <= '0;
            bank_mode <= BANK_CLEAR;
        end else begin
            bank_offset <= (run && !load && bank) ? 20'(offset >>> (FRACTION - CODE_FRACTION)) : '0;
            bank_mode <= (run && !load && bank) ? BANK_STEP : (load || run) ? BANK_CLEAR : BANK_KEEP;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_sub <= '0;
            error_1 <= '0;
            error_2 <= '0;
        end else begin
            last_sub <= fine_sub;
            if (bank_mode == BANK_STEP) begin
                error_1 <= error_next;
                error_2 <= error_1;
            end else if (bank_mode == BANK_CLEAR) begin
                error_1 <= '0;
                error_2 <= '0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine <= 7'd64;
            integrator <= INTEGRATOR_RESET;
            integrator_quarter <= 2'd0;
        end else if (load) begin
            fine <= preset_fine;
            integrator <= (preset > INTEGRATOR_MAX) ? INTEGRATOR_MAX : preset;
            integrator_quarter <= 2'd0;
        end else if (run && hold) begin
            fine <= fine_next;
        end else if (run) begin
            fine <= fine_next;
            integrator <= integrator_next;
            integrator_quarter <= integrator_quarter_next;
        end
    end

endmodule
