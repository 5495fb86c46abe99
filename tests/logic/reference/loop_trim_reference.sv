// loop_trim of commit ea97233, renamed loop_trim_reference: the reference of tests/logic/tb_loop_trim_compare.sv
// The first reading raised to 402 of the later product is applied by hand.
`timescale 1ns / 1ps

module loop_trim_reference #(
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
    logic signed [15:0] pair_sum;
    logic signed [15:0] pair_total;
    logic signed [5:0]  position;
    logic signed [5:0]  triangle;
    logic signed [10:0] weight;
    logic               begin_pair;
    logic [5:0]         size_next;
    logic [1:0]         calm;
    logic [1:0]         cycle;
    logic [7:0]         reach;
    logic [7:0]         reach_next;
    logic [8:0]         magnitude;
    logic signed [15:0] probe;
    logic signed [15:0] reading;
    logic [14:0]        limit;
    logic [5:0]         cut;
    logic               resize;
    logic [11:0]        resize_reading;
    logic [14:0]        resize_limit;
    logic [5:0]         quotient;
    logic [17:0]        remainder;

    // the phase follows a triangle of QUARTER steps either side of the start, so the slope is read over
    // both halves of the line. The weights are 51 times the triangle plus 16 times the time from the
    // middle, which is orthogonal to a steady drift: the integrator held between pairs is often a
    // quarter code off, and with the bare triangle that drift read g 17% low.
    always_comb begin
        position = $signed({1'b0, index});
        if (index <= 5'(QUARTER))
            triangle = position;
        else if (index <= 5'(3 * QUARTER))
            triangle = 6'sd2 * 6'(QUARTER) - position;
        else
            triangle = position - 6'sd4 * 6'(QUARTER);
        weight = 11'sd51 * 11'(triangle) + 11'sd16 * 11'(position - 6'sd2 * 6'(QUARTER));
        if (falling)
            weight = -weight;
    end

    assign pair_total = pair_sum + 16'(weight) * 16'(code);

    assign begin_pair = phase == CLOSE && code >= -5'sd1 && code <= 5'sd1 && !saturated && calm == 2'd3;

    // the step is in quarter codes, and each cycle of a quarter of the pattern takes its share in whole
    // codes, so the 4 cycles of a quarter move fine by exactly size codes
    assign cycle = begin_pair ? 2'd0 : 2'(index + 1'b1);
    assign reach = 8'(cycle) * 8'(size);
    assign reach_next = reach + 8'(size);
    assign magnitude = 9'(reach_next >> 2) - 9'(reach >> 2);

    always_comb begin
        hold = 1'b0;
        shift = '0;
        if (begin_pair) begin
            hold = 1'b1;
            shift = falling ? magnitude : -magnitude;
        end else if (phase == RAMPS && index <= 5'(LAST - 2)) begin
            hold = 1'b1;
            shift = ((index >= 5'(QUARTER - 1) && index <= 5'(3 * QUARTER - 2)) == falling) ? -magnitude : magnitude;
        end
    end

    // step for about 0.9, 1.1 and 1.3 codes a cycle in turn, 3.6/g, 4.4/g and 5.2/g quarter codes with
    // g = A/2440 from the first pair at one code, with a reading below 402 raised to 402. The speed
    // changes from pair to pair so that the samples fall at different places in the line's bins, whose
    // widths alternate from stage to stage. A step of one or half a code a cycle would put every sample
    // at the same place in its bin. Steps cut after clipped pairs stay cut.
    assign reading = (good == '0) ? pair_total : probe;

    always_comb begin
        case (good % 4'd3)
            4'd0: limit = 15'd17568;
            4'd1: limit = 15'd21472;
            default: limit = 15'd25376;
        endcase
    end

    // the step is the largest quarters from 5 to 32 with reading (2 quarters - 1) <= limit, else 4. The
    // test falls as quarters rises, so it is quarters = (Q + 1) / 2 for the quotient Q = limit / reading,
    // which saturates at 63. The next pair starts no sooner than four cycles after this one ends (calm
    // counts three), so the step is taken from registers a cycle after the pair, and one short division
    // stands in for 28 products. Above 4095 no step passes (9 x 4096 is over every limit), so 12 bits of
    // the reading are kept.
    always_comb begin
        remainder = {3'd0, resize_limit};
        quotient = '0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (remainder >= (18'(resize_reading) << bit_index)) begin
                remainder = remainder - (18'(resize_reading) << bit_index);
                quotient[bit_index] = 1'b1;
            end
        if (resize_reading == '0 || {3'd0, resize_limit} >= (18'(resize_reading) << 6))
            size_next = 6'd32;
        else if (quotient < 6'd9)
            size_next = 6'd4;
        else
            size_next = 6'((7'(quotient) + 7'd1) >> 1);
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
            pair_sum <= '0;
            sum <= '0;
            steps <= '0;
            done <= 1'b0;
            calm <= '0;
            resize <= 1'b0;
            resize_reading <= '0;
            resize_limit <= '0;
        end else begin
            done <= 1'b0;
            resize <= 1'b0;
            if (resize)
                size <= size_next;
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
            end else if (begin_pair) begin
                phase <= RAMPS;
                index <= '0;
                clipped <= 1'b0;
                pair_sum <= '0;
            end else if (phase == RAMPS) begin
                index <= index + 1'b1;
                pair_sum <= pair_total;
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
                            sum <= sum + pair_total;
                            steps <= steps + 8'(size);
                        end
                        good <= good + 1'b1;
                        if (good == '0)
                            probe <= pair_total;
                        resize <= 1'b1;
                        resize_reading <= (reading < 16'sd402) ? 12'd402 : (reading > 16'sd4095) ? 12'd4095 : 12'(reading);
                        resize_limit <= limit;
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
