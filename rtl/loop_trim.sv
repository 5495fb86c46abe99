`timescale 1ns / 1ps

module loop_trim #(
    parameter int PAIRS = 7,
    parameter int ATTEMPTS = 12
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [4:0]  code,
    input  logic               saturated,
    output logic               done,
    output logic               hold,
    output logic signed [8:0]  shift,
    output logic signed [15:0] sum,
    output logic [7:0]         steps
);

    // a quarter, a half and a quarter of the pattern, 16 held cycles in all
    localparam int QUARTER = 4;
    localparam int LAST = 4 * QUARTER;

    // first reading at which the fastest speed takes the largest step, 32 quarters
    localparam logic [11:0] LOWEST_READING = 12'd402;

    typedef enum logic [1:0] {
        IDLE,
        CLOSE,
        RAMPS
    } phase_t;

    phase_t             phase;
    logic [4:0]         index;
    logic               falling;
    logic [5:0]         size;
    logic [3:0]         good;
    logic [3:0]         tries;
    logic               clipped;
    logic signed [15:0] total;
    logic signed [15:0] pair_total;
    logic signed [8:0]  weight;
    logic signed [5:0]  signed_code;
    logic signed [13:0] term;
    logic               begin_pair;
    logic [1:0]         calm;
    logic [1:0]         cycle;
    logic               extra;
    logic [3:0]         magnitude;
    logic [11:0]        probe;
    logic [11:0]        probe_next;
    logic [5:0]         cut;
    logic [14:0]        limit;
    logic [1:0]         dividing;
    logic [11:0]        partial;
    logic [11:0]        partial_next;
    logic [1:0]         dividend;
    logic [1:0]         pair_bits;
    logic [3:0]         quotient;
    logic [5:0]         full_quotient;
    logic [5:0]         size_next;

    // the phase follows a triangle of QUARTER steps either side of the start, so the slope is read over
    // both halves of the line. The weights are 51 times the triangle plus 16 times the time from the
    // middle, which is orthogonal to a steady drift: the integrator held between pairs is often a
    // quarter code off, and with the bare triangle that drift read g 17% low.
    always_comb begin
        case (index)
            5'd0:    weight = -9'sd128;
            5'd1:    weight = -9'sd61;
            5'd2:    weight = 9'sd6;
            5'd3:    weight = 9'sd73;
            5'd4:    weight = 9'sd140;
            5'd5:    weight = 9'sd105;
            5'd6:    weight = 9'sd70;
            5'd7:    weight = 9'sd35;
            5'd9:    weight = -9'sd35;
            5'd10:   weight = -9'sd70;
            5'd11:   weight = -9'sd105;
            5'd12:   weight = -9'sd140;
            5'd13:   weight = -9'sd73;
            5'd14:   weight = -9'sd6;
            5'd15:   weight = 9'sd61;
            5'd16:   weight = 9'sd128;
            default: weight = '0;
        endcase
    end

    // radix-4 Booth product, the rows summed by ripple carries
    function automatic logic signed [13:0] multiply(input logic signed [5:0] factor,
                                                    input logic signed [8:0] multiplicand);
        logic [13:0] accumulated;
        logic [6:0]  bits;
        logic [2:0]  digit;
        logic [9:0]  row;
        logic        negative;
        logic        carry;
        logic        bit_term;
        accumulated = '0;
        bits = {factor, 1'b0};
        for (int pair = 0; pair < 3; pair++) begin
            digit = bits[2 * pair +: 3];
            negative = digit[2] && !(digit[1] && digit[0]);
            case (digit)
                3'b001, 3'b010, 3'b101, 3'b110: row = 10'(multiplicand);
                3'b011, 3'b100:                 row = 10'(multiplicand) << 1;
                default:                        row = '0;
            endcase
            if (negative)
                row = ~row;
            carry = negative;
            for (int position = 2 * pair; position < 14; position++) begin
                bit_term = (position - 2 * pair < 10) ? row[position - 2 * pair] : row[9];
                {carry, accumulated[position]} = {1'b0, accumulated[position]} + {1'b0, bit_term} + {1'b0, carry};
            end
        end
        return accumulated;
    endfunction

    // a pair runs on from the sum of the earlier pairs, or from zero for the first, so one adder
    // serves both the pair and the sum
    assign signed_code = falling ? -6'(code) : 6'(code);
    assign term = multiply(signed_code, weight);
    assign pair_total = total + 16'(term);

    assign begin_pair = phase == CLOSE && code >= -5'sd1 && code <= 5'sd1 && !saturated && calm == 2'd3;

    // the step is in quarter codes, and each cycle of a quarter of the pattern takes its share in whole
    // codes, so the 4 cycles of a quarter move fine by exactly size codes. The share is size / 4 plus
    // one in the cycles where the running total of the quarter codes passes a whole code.
    assign cycle = begin_pair ? 2'd0 : 2'(index + 1'b1);
    assign extra = (size[1:0] == 2'd1 && cycle == 2'd3) || (size[1:0] == 2'd2 && cycle[0])
                 || (size[1:0] == 2'd3 && cycle != 2'd0);
    assign magnitude = 4'(size[5:2]) + 4'(extra);

    always_comb begin
        hold = 1'b0;
        shift = '0;
        if (begin_pair) begin
            hold = 1'b1;
            shift = falling ? 9'(magnitude) : -9'(magnitude);
        end else if (phase == RAMPS && index <= 5'(LAST - 2)) begin
            hold = 1'b1;
            shift = ((index >= 5'(QUARTER - 1) && index <= 5'(3 * QUARTER - 2)) == falling) ? -9'(magnitude)
                                                                                           : 9'(magnitude);
        end
    end

    // step for about 0.9, 1.1 and 1.3 codes a cycle in turn, 3.6/g, 4.4/g and 5.2/g quarter codes with
    // g = A/2440 from the first pair at one code. The speed changes from pair to pair so that the samples
    // fall at different places in the line's bins, whose widths alternate from stage to stage. A step of
    // one or half a code a cycle would put every sample at the same place in its bin. Steps cut after
    // clipped pairs stay cut.
    //
    // A reading below LOWEST_READING (g = 0.165) is raised to it, so at low g the three steps stay 22, 27
    // and 32 quarters, in the ratio of the speeds. Limiting each step to 32 on its own ran every pair at
    // one speed below g = 0.11, and the errors of the pairs no longer averaged out.
    //
    // The step is the largest quarters from 5 to 32 with probe (2 quarters - 1) <= limit, else 4. The test
    // falls as quarters rises, so it is quarters = (Q + 1) / 2 for the quotient Q = limit / probe, which
    // the raised reading keeps below 64. Above 4095 no step passes (9 x 4096 is over every limit), so 12
    // bits of the reading are kept.
    assign probe_next = (pair_total[15] || pair_total[14:0] < 15'(LOWEST_READING)) ? LOWEST_READING
                      : (pair_total[14:12] != '0) ? 12'd4095 : 12'(pair_total);

    // the limit of the pair that has just ended, good having counted it
    always_comb begin
        case (good)
            4'd1, 4'd4, 4'd7: limit = 15'd17568;
            4'd2, 4'd5:       limit = 15'd21472;
            default:          limit = 15'd25376;
        endcase
    end

    // The next pair starts no sooner than four cycles after this one ends (calm counts three), so the
    // quotient is taken two bits a cycle over the three cycles after the pair, from registers.
    assign dividend = (dividing == 2'd3) ? limit[5:4] : (dividing == 2'd2) ? limit[3:2] : limit[1:0];

    always_comb begin
        logic [12:0] trial;
        logic [13:0] difference;
        partial_next = (dividing == 2'd3) ? 12'(limit >> 6) : partial;
        for (int step = 1; step >= 0; step--) begin
            trial = {partial_next, dividend[step]};
            difference = {1'b0, trial} - {2'b0, probe};
            pair_bits[step] = !difference[13];
            partial_next = 12'(pair_bits[step] ? difference : 14'(trial));
        end
    end

    assign full_quotient = {quotient, pair_bits};

    always_comb begin
        if (full_quotient < 6'd9)
            size_next = 6'd4;
        else
            size_next = 6'((7'(full_quotient) + 7'd1) >> 1);
        size_next = (size_next > cut + 6'd4) ? size_next - cut : 6'd4;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            falling <= 1'b0;
            size <= 6'd4;
            good <= '0;
            tries <= '0;
            probe <= '0;
            cut <= '0;
            clipped <= 1'b0;
            total <= '0;
            sum <= '0;
            steps <= '0;
            done <= 1'b0;
            calm <= '0;
            dividing <= '0;
            partial <= '0;
            quotient <= '0;
        end else begin
            done <= 1'b0;
            if (dividing != '0) begin
                dividing <= dividing - 1'b1;
                partial <= partial_next;
                quotient <= {quotient[1:0], pair_bits};
                if (dividing == 2'd1)
                    size <= size_next;
            end
            if (phase == CLOSE)
                calm <= (code >= -5'sd1 && code <= 5'sd1 && !saturated) ? ((calm == 2'd3) ? calm : calm + 1'b1) : '0;
            if (start) begin
                phase <= CLOSE;
                size <= 6'd4;
                good <= '0;
                tries <= '0;
                probe <= '0;
                cut <= '0;
                falling <= 1'b0;
                calm <= '0;
                sum <= '0;
                steps <= '0;
                dividing <= '0;
            end else if (begin_pair) begin
                phase <= RAMPS;
                index <= '0;
                clipped <= 1'b0;
                total <= (good == '0) ? '0 : sum;
            end else if (phase == RAMPS) begin
                index <= index + 1'b1;
                total <= pair_total;
                if (saturated)
                    clipped <= 1'b1;
                if (index == 5'(LAST)) begin
                    phase <= CLOSE;
                    calm <= '0;
                    tries <= tries + 1'b1;

                    // pairs alternate in sign, so the line's two halves and any drift weigh alike
                    falling <= !falling;

                    // a pair that touched either end of the tdc is dropped
                    if (clipped || saturated) begin
                        if (size > 6'd4) begin
                            size <= size - 6'd2;
                            cut <= cut + 6'd2;
                        end
                        if (tries == 4'(ATTEMPTS - 1)) begin
                            phase <= IDLE;
                            done <= 1'b1;
                        end
                    end else begin
                        // the first pair only sets the step
                        if (good != '0) begin
                            sum <= pair_total;
                            steps <= steps + 8'(size);
                        end else begin
                            probe <= probe_next;
                        end
                        good <= good + 1'b1;
                        dividing <= 2'd3;
                        if (good == 4'(PAIRS - 1) || tries == 4'(ATTEMPTS - 1)) begin
                            phase <= IDLE;
                            done <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
