`timescale 1ns / 1ps

module akita_logic (
    input  logic              ref_clk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic [16:0]       word,
    input  logic [2:0]        ratio_p,
    input  logic [1:0]        ratio_s,
    input  logic              band_override,
    input  logic [4:0]        band_value,
    input  logic              integrator_override,
    input  logic [22:0]       integrator_value,
    input  logic              gain_override,
    input  logic [11:0]       kp_value,
    input  logic [11:0]       ki_value,
    input  logic              lock_lost_clear,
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

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] PRESET = 4'd3;
    localparam logic [3:0] PULLIN = 4'd4;
    localparam logic [3:0] TRIM = 4'd5;
    localparam logic [3:0] GAIN = 4'd6;
    localparam logic [3:0] STEP = 4'd7;
    localparam logic [3:0] TRACK = 4'd8;
    localparam logic [3:0] LOCK = 4'd9;
    localparam logic [3:0] HOP = 4'd10;
    localparam logic [3:0] ERROR = 4'd15;

    localparam logic [2:0] NO_ERROR = 3'd0;
    localparam logic [2:0] BAD_RATIO = 3'd1;
    localparam logic [2:0] TOO_SLOW = 3'd2;
    localparam logic [2:0] TOO_FAST = 3'd3;
    localparam logic [2:0] NO_SLOPE = 3'd4;
    localparam logic [2:0] BAD_STEP = 3'd5;

    localparam int WIDTH = 10;
    localparam int START_CYCLES = 16;
    localparam int PULLIN_QUIET = 16;
    localparam int PULLIN_CYCLES = 1000;
    localparam int HOP_MARGIN = 16;
    localparam logic [22:0] MIDDLE = 23'(64) << 16;

    // band step from the search's counts until it is measured: H = spread·STEP_K/N, where STEP_K/N is
    // the fine codes per count of a 128-cycle window for a fine code of 31.25/STEP_K ps (0.22 ps). The
    // fits of the present DCO give 120 to 190 from ss to ff.
    localparam int STEP_K = 140;

    // 31.25/6.5 fine codes a count for g = 1, in 4 fraction bits
    localparam int TRIAL_PER_COUNT = 77;
    localparam logic [7:0] STEP_MIN = 8'd33;
    localparam logic [7:0] STEP_MAX = 8'd111;

    // acquisition gains for pull-in and the trim's closed spells, stable for g up to 0.7
    localparam logic [11:0] KP_ACQUIRE = 12'd1024;
    localparam logic [11:0] KI_ACQUIRE = 12'd4000;

    // Kp = 0.165/g and Ki = 0.0025/g from 1/g with 12 fraction bits
    localparam logic [31:0] KP_PER_INVERSE = 32'd2703;
    localparam logic [31:0] KI_PER_INVERSE = 32'd2621;
    localparam logic [31:0] INVERSE_PER_KP = 32'd1552;

    logic              presets;
    logic              ratio_ok;
    logic [9:0]        timer;
    logic [4:0]        quiet;
    logic              pulled;
    logic [4:0]        home;
    logic              g_pending;
    logic [15:0]       inverse;
    logic [11:0]       kp_trim;
    logic [11:0]       ki_trim;

    logic [WIDTH-1:0]  div_count;
    logic [WIDTH-1:0]  div_gray;
    logic [WIDTH-1:0]  rise_gray;
    logic signed [4:0] code_now;
    logic signed [4:0] loop_error;
    logic              saturated;
    logic              slip;
    logic              rebase;
    logic              based;

    logic              search_start;
    logic              search_done;
    logic [4:0]        search_band;
    logic              too_slow;
    logic              too_fast;
    logic              slower;
    logic [WIDTH-1:0]  fast_count;
    logic [WIDTH-1:0]  slow_count;
    logic              end_start;
    logic              end_top;
    logic              at_end;
    logic [WIDTH-1:0]  end_count;

    logic              divide_start;
    logic [39:0]       numerator;
    logic [15:0]       denominator;
    logic [4:0]        divide_bits;
    logic              divide_done;
    logic [23:0]       quotient;

    logic              trim_start;
    logic              trim_done;
    logic              trim_hold;
    logic signed [8:0] trim_shift;
    logic signed [15:0] slope_sum;
    logic [7:0]        slope_steps;

    logic [7:0]        trial;
    logic [12:0]       trial_per_bit;
    logic              trial_bit;
    logic [17:0]       trial_next;
    logic [15:0]       trial_sum;
    logic              trial_big;
    logic [22:0]       trial_product;
    logic              meter_start;
    logic              meter_done;
    logic              meter_hold;
    logic signed [8:0] meter_shift;
    logic signed [1:0] meter_band;
    logic [7:0]        meter_step;

    logic              lock_enable;
    logic              fault;

    logic              load;
    logic [22:0]       preset;
    logic              run;
    logic              hold;
    logic signed [8:0] shift;
    logic              hop_up;
    logic              hop_down;
    logic              near_top;
    logic              near_bottom;
    logic              measure;
    logic              reading_fits;
    logic              measured;
    logic [4:0]        measured_band;

    logic [WIDTH-1:0]      kept_count;
    logic signed [WIDTH:0] excess;
    logic signed [WIDTH:0] spread;
    logic [WIDTH-1:0]      distance;
    logic signed [WIDTH:0] band_spread;
    logic [5:0]            spread_kept;
    logic [7:0]            codes_per_count;
    logic [4:0]            spread_short;
    logic [11:0]           step_product;
    logic [7:0]            step_estimate;
    logic [22:0]           preset_counts;
    logic                  gain_begun;
    logic [26:0]           kp_sum;
    logic [26:0]           ki_sum;
    logic [27:0]           kp_product;
    logic [27:0]           ki_product;
    logic [11:0]           kp_rounded;
    logic [11:0]           ki_rounded;
    logic [31:0]           inverse_product;
    logic [16:0]           steps_product;

    assign presets = band_override && integrator_override;
    assign ratio_ok = ratio_p == 3'd4 || ratio_p == 3'd5 || (ratio_p == 3'd6 && ratio_s == 2'd0);

    edge_counter #(.WIDTH(WIDTH)) counter (
        .div_clk    (div_clk),
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .count      (div_count),
        .count_gray (div_gray),
        .rise_gray  (rise_gray)
    );

    // with both presets the loop runs on the bare tdc code, as the first loop did
    phase_detector #(.WIDTH(WIDTH)) detector (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .therm      (word[15:0]),
        .early      (word[16]),
        .div_count  (div_count),
        .div_gray   (div_gray),
        .rise_gray  (rise_gray),
        .rebase     (rebase),
        .extend     (!presets),
        .code       (code_now),
        .error      (loop_error),
        .saturated  (saturated),
        .slip       (slip)
    );

    band_search #(.WIDTH(WIDTH)) search (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .start      (search_start),
        .count      (div_count),
        .done       (search_done),
        .band_next  (search_band),
        .too_slow   (too_slow),
        .too_fast   (too_fast),
        .slower     (slower),
        .fast_count (fast_count),
        .slow_count (slow_count),
        .end_start  (end_start),
        .end_top    (end_top),
        .at_end     (at_end),
        .end_count  (end_count)
    );

    divider #(.NUMERATOR(40), .DENOMINATOR(16), .QUOTIENT(24)) division (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .bits        (divide_bits),
        .done        (divide_done),
        .quotient    (quotient)
    );

    loop_trim trim (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .start     (trim_start),
        .code      (code_now),
        .saturated (saturated),
        .done      (trim_done),
        .hold      (trim_hold),
        .shift     (trim_shift),
        .sum       (slope_sum),
        .steps     (slope_steps)
    );

    // The first reading steps fine by H from the band spread and 1/g, taken for a TDC LSB of 6.5 ps,
    // within 33 (the least H taken) and 64, since fine at 64 can't step further. The estimate from the counts alone
    // assumes a fine code of 0.22 ps, which makes the trial too short wherever the code is much
    // finer, while the trial must lie within about 6/g codes of H or the reading saturates. A hop's
    // reading steps by the last H.
    // 1/g to 6 fraction bits is enough for a trial of whole codes. The product is summed from the top ten
    // bits of 1/g in cycles 1 to 10 of GAIN, as the divider shifts them in, and of pull-in, from the 1/g that
    // pull-in takes from kp_value in its first cycle. Neither state ends sooner, except GAIN with a saturated
    // quotient, whose trial is 64 for every spread but zero. A sum past 16 bits gives 64 whatever follows,
    // so it stands in as 64 whole codes.
    assign trial_per_bit = 13'(spread_kept) * 13'(TRIAL_PER_COUNT);
    assign trial_bit = (state == GAIN) ? quotient[0] : inverse[4'(5'd16 - 5'(timer))];
    assign trial_next = ((timer == 10'd1) ? 18'd0 : {1'b0, trial_sum, 1'b0}) + (trial_bit ? 18'(trial_per_bit) : 18'd0);
    assign trial_product = (state == GAIN && timer == '0) ? ((spread_kept == '0) ? 23'd0 : 23'(64) << 10)
                         : trial_big ? 23'(64) << 10
                         : 23'(trial_sum) + 23'(1 << 9);
    assign trial = (state == TRACK || state == LOCK) ? band_step
                 : (trial_product >> 10 < 23'(STEP_MIN)) ? STEP_MIN
                 : (trial_product >> 10 < 23'(64)) ? 8'(trial_product >> 10) : 8'd64;

    band_step_meter meter (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .start       (meter_start),
        .upward      (fine >= 7'd64 ? band != 5'd31 : band == 5'd0),
        .trial       (trial),
        .direct      (state == TRACK || state == LOCK),
        .code        (code_now),
        .saturated   (saturated),
        .inverse     (inverse),
        .done        (meter_done),
        .hold        (meter_hold),
        .shift       (meter_shift),
        .band_offset (meter_band),
        .step        (meter_step)
    );

    assign lock_enable = state == TRACK || state == LOCK || state == HOP;

    lock_detect detect (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .enable    (lock_enable),
        .code      (code_now),
        .saturated (saturated),
        .slip      (slip && based),
        .locked    (locked),
        .fault     (fault)
    );

    // integrator preset, 64 plus H times the target's fraction of the way to the slower band. At an end
    // band reached only away from fine 64 the spread is that of the 64 codes to the end of the fine range.
    assign kept_count = slower ? slow_count : fast_count;
    assign spread = !at_end ? band_spread
                  : end_top ? $signed({1'b0, kept_count}) - $signed({1'b0, end_count})
                  : $signed({1'b0, end_count}) - $signed({1'b0, kept_count});
    assign excess = $signed({1'b0, kept_count}) - (WIDTH + 1)'(128);
    assign distance = (spread <= 0) ? '0
                    : ((excess < 0 ? -excess : excess) > spread) ? WIDTH'(spread)
                    : WIDTH'(excess < 0 ? -excess : excess);

    // fine codes per count in 4 fraction bits, a constant for each N
    always_comb begin
        case ({p, s})
            5'd16: codes_per_count = 8'((16 * STEP_K + 8) / 16);
            5'd17: codes_per_count = 8'((16 * STEP_K + 8) / 17);
            5'd18: codes_per_count = 8'((16 * STEP_K + 9) / 18);
            5'd19: codes_per_count = 8'((16 * STEP_K + 9) / 19);
            5'd20: codes_per_count = 8'((16 * STEP_K + 10) / 20);
            5'd21: codes_per_count = 8'((16 * STEP_K + 10) / 21);
            5'd22: codes_per_count = 8'((16 * STEP_K + 11) / 22);
            5'd23: codes_per_count = 8'((16 * STEP_K + 11) / 23);
            default: codes_per_count = 8'((16 * STEP_K + 12) / 24);
        endcase
    end

    assign band_spread = $signed({1'b0, fast_count}) - $signed({1'b0, slow_count});
    assign spread_kept = (band_spread <= 0) ? 6'd0 : (band_spread > 63) ? 6'd63 : 6'(band_spread);
    // every N takes STEP_MAX from a spread of 20 up (20 times 93/16 is over 111)
    assign spread_short = (spread_kept > 6'd20) ? 5'd20 : 5'(spread_kept);
    assign step_product = 12'(spread_short) * 12'(codes_per_count) + 12'd8;
    assign step_estimate = (step_product >> 4 < 12'(STEP_MIN)) ? STEP_MIN
                         : (step_product >> 4 > 12'(STEP_MAX)) ? STEP_MAX
                         : 8'(step_product >> 4);

    always_comb begin
        if (excess >= 0)
            preset_counts = (quotient > 24'(23'h7fffff - MIDDLE)) ? 23'h7fffff : MIDDLE + 23'(quotient);
        else
            preset_counts = (quotient > 24'(MIDDLE)) ? '0 : MIDDLE - 23'(quotient);
    end

    // the one divider serves the preset, 1/g and g in turn, and one product of the step count serves
    // the last two (610 is twice 305)
    assign steps_product = 17'(slope_steps) * 17'd305;

    always_comb begin
        numerator = '0;
        denominator = '0;
        divide_bits = 5'd24;
        if (state == SEARCH) begin
            numerator = 40'(at_end ? 8'd64 : step_estimate) * 40'(distance) << 16;
            denominator = (spread <= 0) ? 16'd1 : 16'(spread);
        end else if (state == TRIM) begin
            // a pair gives 610 g per quarter code of step
            numerator = 40'(steps_product) << 13;
            denominator = 16'(slope_sum);
            divide_bits = 5'd16;
        end else begin
            // halved on both sides to keep the denominator in 16 bits
            numerator = 40'(slope_sum) << 10;
            denominator = 16'(steps_product);
            divide_bits = 5'd12;
        end
    end

    // Kp and Ki are built up from 1/g one quotient bit a cycle, as the divider shifts it in, so the
    // sums hold the product of the bits so far. A quotient saturated at the start of GAIN (all ones)
    // comes out in GAIN's first cycle, before any bit, and its gains round to the constants themselves.
    assign kp_product = {kp_sum, 1'b0} + (quotient[0] ? 28'(KP_PER_INVERSE) : 28'd0);
    assign ki_product = {ki_sum, 1'b0} + (quotient[0] ? 28'(KI_PER_INVERSE) : 28'd0);
    assign kp_rounded = 12'((kp_product + 28'd32768) >> 16);
    assign ki_rounded = 12'((ki_product + 28'd32768) >> 16);
    assign inverse_product = 32'(kp_value) * INVERSE_PER_KP + 32'd32;

    // band hop near either end of the fine range, fine and integrator moved by H in the same cycle.
    // The band steps differ by a few codes from one transition to the next, so each hop first measures
    // the step of its own transition (named by its lower band) in HOP.
    assign near_top = !band_override && (state == TRACK || state == LOCK)
                    && fine > 7'(127 - HOP_MARGIN) && band != 5'd31;
    assign near_bottom = !band_override && (state == TRACK || state == LOCK)
                       && fine < 7'(HOP_MARGIN) && band != 5'd0;
    assign hop_up = near_top && measured && measured_band == band;
    assign hop_down = near_bottom && measured && measured_band == band - 1'b1;
    assign measure = (near_top && !hop_up) || (near_bottom && !hop_down);

    // the reading after the trim steps fine by 64 codes away from the nearer end of its range, which an
    // end band can't take with fine on its far side (band 0 below 64, band 31 from 64 up), so H stays
    // the estimate from the counts there until a hop reads its own step
    assign reading_fits = fine >= 7'd64 ? band != 5'd31 : band != 5'd0;

    always_comb begin
        hold = 1'b0;
        shift = '0;
        case (state)
            TRIM: begin
                hold = trim_hold;
                shift = trim_shift;
            end
            STEP, HOP: begin
                hold = meter_hold;
                shift = meter_shift;
            end
            default:
                if (hop_up)
                    shift = -$signed({1'b0, band_step});
                else if (hop_down)
                    shift = $signed({1'b0, band_step});
        endcase
    end

    always_comb begin
        case (state)
            STEP, TRACK, LOCK, HOP: begin
                kp = gain_override ? kp_value : kp_trim;
                ki = gain_override ? ki_value : ki_trim;
            end
            default: begin
                kp = KP_ACQUIRE;
                ki = KI_ACQUIRE;
            end
        endcase
    end

    // sequencer
    always_comb begin
        load = 1'b0;
        preset = MIDDLE;
        rebase = 1'b0;
        search_start = 1'b0;
        divide_start = 1'b0;
        trim_start = 1'b0;
        meter_start = 1'b0;
        case (state)
            IDLE: begin
                load = ratio_ok;
                preset = integrator_override ? integrator_value : MIDDLE;
            end
            START:
                if (timer == (presets ? 10'd0 : 10'(START_CYCLES - 1))) begin
                    rebase = band_override && !presets;
                    trim_start = presets && !gain_override;
                    search_start = !band_override;
                end
            SEARCH:
                if (end_start) begin
                    load = 1'b1;
                    preset = end_top ? 23'(127) << 16 : '0;
                end else if (search_done && !too_slow && !too_fast) begin
                    load = integrator_override;
                    preset = integrator_value;
                    rebase = integrator_override;
                    divide_start = !integrator_override;
                end
            PRESET:
                if (divide_done) begin
                    load = 1'b1;
                    preset = preset_counts;
                    rebase = 1'b1;
                end
            PULLIN:
                if (pulled) begin
                    trim_start = !gain_override;
                    meter_start = gain_override && !band_override && reading_fits;
                end else if (timer == 10'(PULLIN_CYCLES)) begin
                    load = 1'b1;
                    rebase = band_override;
                    search_start = !band_override;
                end
            TRIM:
                divide_start = trim_done && slope_steps != '0 && slope_sum > 0;
            GAIN:
                if (divide_done) begin
                    divide_start = 1'b1;
                    meter_start = !band_override && reading_fits;
                end
            TRACK, LOCK, HOP:
                if (fault && !presets) begin
                    load = 1'b1;
                    rebase = band_override;
                    search_start = !band_override;
                end else if (fault) begin
                    // with both presets a slip is reported once and the count difference taken afresh, since
                    // a baseline caught while the counts settled would otherwise read as a slip at every edge
                    rebase = 1'b1;
                end else if (measure) begin
                    meter_start = 1'b1;
                end
            default: ;
        endcase

        // with both presets the count difference is taken once the first divider edge has come through
        // the synchroniser, since before that it grows by one every cycle
        if (presets && state != IDLE && !based && div_count != '0)
            rebase = 1'b1;
    end

    // pull-in ends after a run of small errors, which the extended detector gives only without slipped cycles
    assign pulled = state == PULLIN && loop_error >= -5'sd2 && loop_error <= 5'sd2
                  && quiet == 5'(PULLIN_QUIET - 1);

    assign run = !load && (state == PULLIN || state == TRIM || state == GAIN || state == STEP
                           || state == TRACK || state == LOCK || state == HOP);

    pi_filter filter (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .load       (load),
        .run        (run),
        .hold       (hold),
        .bank       (state == TRACK || state == LOCK || state == HOP),
        .shift      (shift),
        .preset     (preset),
        .code       (loop_error),
        .kp         (kp),
        .ki         (ki),
        .fine       (fine),
        .fine_sub   (fine_sub),
        .integrator (integrator)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            quiet <= '0;
            band <= 5'd16;
            home <= 5'd16;
            p <= 3'd5;
            s <= 2'd0;
            dco_en <= 1'b0;
            error_code <= NO_ERROR;
            lock_lost <= 1'b0;
            inverse <= '0;
            kp_trim <= KP_ACQUIRE;
            ki_trim <= KI_ACQUIRE;
            trim_g <= '0;
            g_pending <= 1'b0;
            band_step <= '0;
            gain_begun <= 1'b0;
            trial_sum <= '0;
            trial_big <= 1'b0;
            kp_sum <= '0;
            ki_sum <= '0;
            based <= 1'b0;
            measured <= 1'b0;
            measured_band <= '0;
        end else begin
            timer <= timer + 1'b1;
            gain_begun <= state == GAIN;
            if ((state == PULLIN || state == GAIN) && timer >= 10'd1 && timer <= 10'd10) begin
                trial_sum <= 16'(trial_next);
                trial_big <= (timer != 10'd1 && trial_big) || trial_next[17:16] != '0;
            end
            kp_sum <= (state == GAIN) ? 27'(kp_product) : '0;
            ki_sum <= (state == GAIN) ? 27'(ki_product) : '0;
            if (rebase)
                based <= 1'b1;

            if (lock_lost_clear)
                lock_lost <= 1'b0;

            // g follows 1/g on the divider and is only reported
            if (g_pending && divide_done) begin
                trim_g <= quotient[11:0];
                g_pending <= 1'b0;
            end

            case (state)
                IDLE:
                    if (!ratio_ok) begin
                        state <= ERROR;
                        error_code <= BAD_RATIO;
                    end else begin
                        state <= START;
                        timer <= '0;
                        p <= ratio_p;
                        s <= ratio_s;
                        dco_en <= 1'b1;
                        band <= band_override ? band_value : 5'd16;
                    end

                START:
                    if (timer == (presets ? 10'd0 : 10'(START_CYCLES - 1))) begin
                        timer <= '0;
                        quiet <= '0;
                        if (presets)
                            state <= gain_override ? TRACK : TRIM;
                        else if (band_override)
                            state <= PULLIN;
                        else
                            state <= SEARCH;
                    end

                SEARCH: begin
                    band <= search_band;
                    if (search_done) begin
                        timer <= '0;
                        band_step <= step_estimate;
                        if (too_slow || too_fast) begin
                            state <= ERROR;
                            error_code <= too_slow ? TOO_SLOW : TOO_FAST;
                            dco_en <= 1'b0;
                        end else begin
                            state <= integrator_override ? PULLIN : PRESET;
                            quiet <= '0;
                        end
                    end
                end

                PRESET:
                    if (divide_done) begin
                        state <= PULLIN;
                        timer <= '0;
                        quiet <= '0;
                    end

                PULLIN: begin
                    quiet <= (loop_error >= -5'sd2 && loop_error <= 5'sd2) ? quiet + 1'b1 : '0;
                    // kp_value is taken in the first cycle, so a bus write later in pull-in is not seen
                    if (timer == '0)
                        inverse <= (inverse_product[31:22] != '0) ? 16'hffff : 16'(inverse_product >> 6);
                    if (pulled) begin
                        timer <= '0;
                        home <= band;
                        if (!gain_override) begin
                            state <= TRIM;
                        end else begin
                            state <= (band_override || !reading_fits) ? TRACK : STEP;
                        end
                    end else if (timer == 10'(PULLIN_CYCLES)) begin
                        timer <= '0;
                        quiet <= '0;
                        state <= band_override ? PULLIN : SEARCH;
                        band <= band_override ? band_value : 5'd16;
                    end
                end

                TRIM:
                    if (trim_done) begin
                        home <= band;
                        timer <= '0;
                        if (slope_steps == '0 || slope_sum <= 0) begin
                            state <= ERROR;
                            error_code <= NO_SLOPE;
                            dco_en <= 1'b0;
                        end else begin
                            state <= GAIN;
                        end
                    end

                GAIN:
                    if (divide_done) begin
                        inverse <= quotient[15:0];
                        // both products stay below 2^28, so the limit of 4095 never acts
                        kp_trim <= gain_begun ? kp_rounded : 12'(KP_PER_INVERSE);
                        ki_trim <= gain_begun ? ki_rounded : 12'(KI_PER_INVERSE);
                        g_pending <= 1'b1;
                        state <= (band_override || !reading_fits) ? TRACK : STEP;
                    end

                STEP: begin
                    band <= 5'(home + 5'(meter_band));
                    if (meter_done) begin
                        band <= home;
                        if (meter_step < STEP_MIN || meter_step > STEP_MAX) begin
                            state <= ERROR;
                            error_code <= BAD_STEP;
                            dco_en <= 1'b0;
                        end else begin
                            band_step <= meter_step;
                            state <= TRACK;
                        end
                    end
                end

                TRACK, LOCK, HOP: begin
                    if (state == HOP) begin
                        band <= 5'(home + 5'(meter_band));
                        if (meter_done) begin
                            band <= home;
                            if (meter_step >= STEP_MIN && meter_step <= STEP_MAX)
                                band_step <= meter_step;
                            measured <= 1'b1;
                            state <= locked ? LOCK : TRACK;
                        end
                    end else if (measure) begin
                        home <= band;
                        measured <= 1'b0;
                        measured_band <= near_top ? band : band - 1'b1;
                        state <= HOP;
                    end else begin
                        // a measured step serves one hop
                        if (hop_up) begin
                            band <= band + 1'b1;
                            measured <= 1'b0;
                        end else if (hop_down) begin
                            band <= band - 1'b1;
                            measured <= 1'b0;
                        end
                        state <= locked ? LOCK : TRACK;
                    end
                    if (fault) begin
                        measured <= 1'b0;
                        if (locked)
                            lock_lost <= 1'b1;
                        if (!presets) begin
                            state <= band_override ? PULLIN : SEARCH;
                            band <= band_override ? band_value : 5'd16;
                            timer <= '0;
                            quiet <= '0;
                        end else begin
                            state <= TRACK;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // word consumed by the loop at the last edge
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
