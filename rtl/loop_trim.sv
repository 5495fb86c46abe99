`timescale 1ns / 1ps

module loop_trim #(
    parameter int RAMP = 8,
    parameter int PAIRS = 5,
    parameter int ATTEMPTS = 10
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

    localparam int LAST = 2 * RAMP;

    typedef enum logic [1:0] {
        IDLE,
        CLOSE,
        RAMPS
    } phase_t;

    phase_t             phase;
    logic [4:0]         index;
    logic               falling;
    logic [3:0]         size;
    logic [3:0]         good;
    logic [3:0]         tries;
    logic               clipped;
    logic signed [15:0] pair_sum;
    logic signed [15:0] pair_total;
    logic signed [5:0]  weight;
    logic signed [5:0]  position;
    logic               begin_pair;
    logic               falling_now;
    logic [3:0]         size_next;
    logic [1:0]         calm;
    logic signed [4:0]  first;
    logic signed [1:0]  trend;

    // least-squares weights of both ramps of the pair, the peak sample shared
    always_comb begin
        position = $signed({1'b0, index});
        weight = '0;
        if (index >= 5'(RAMP))
            weight = weight + position - 6'sd3 * 6'(RAMP / 2);
        if (index <= 5'(RAMP))
            weight = weight - position + 6'(RAMP / 2);
        if (!falling)
            weight = -weight;
    end

    assign pair_total = pair_sum + 16'(weight) * 16'(code);

    // a pair starts after a few cycles near zero phase, and its first ramp runs against the drift
    // that the last pair showed, so the drift shortens the excursion rather than lengthening it
    assign begin_pair = phase == CLOSE && code >= -5'sd1 && code <= 5'sd1 && !saturated && calm == 2'd3;
    assign falling_now = (trend == 2'sd0) ? code >= 0 : trend > 0;

    always_comb begin
        hold = 1'b0;
        shift = '0;
        if (begin_pair) begin
            hold = 1'b1;
            shift = falling_now ? 9'(size) : -9'(size);
        end else if (phase == RAMPS && index <= 5'(LAST - 2)) begin
            hold = 1'b1;
            shift = ((index <= 5'(RAMP - 2)) == falling) ? 9'(size) : -9'(size);
        end
    end

    // ramp size for a swing of about 0.6 codes a cycle, from the first pair at one code
    always_comb begin
        if (pair_total > 16'sd36)
            size_next = 4'd1;
        else if (pair_total > 16'sd24)
            size_next = 4'd2;
        else if (pair_total > 16'sd18)
            size_next = 4'd3;
        else if (pair_total > 16'sd14)
            size_next = 4'd4;
        else if (pair_total > 16'sd12)
            size_next = 4'd5;
        else if (pair_total > 16'sd10)
            size_next = 4'd6;
        else if (pair_total > 16'sd9)
            size_next = 4'd7;
        else
            size_next = 4'd8;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            falling <= 1'b1;
            size <= 4'd1;
            good <= '0;
            tries <= '0;
            clipped <= 1'b0;
            pair_sum <= '0;
            sum <= '0;
            steps <= '0;
            done <= 1'b0;
            calm <= '0;
            first <= '0;
            trend <= '0;
        end else begin
            done <= 1'b0;
            if (phase == CLOSE)
                calm <= (code >= -5'sd1 && code <= 5'sd1 && !saturated) ? ((calm == 2'd3) ? calm : calm + 1'b1) : '0;
            if (start) begin
                phase <= CLOSE;
                size <= 4'd1;
                good <= '0;
                tries <= '0;
                trend <= '0;
                calm <= '0;
                sum <= '0;
                steps <= '0;
            end else if (begin_pair) begin
                phase <= RAMPS;
                index <= '0;
                falling <= falling_now;
                clipped <= 1'b0;
                pair_sum <= '0;
            end else if (phase == RAMPS) begin
                index <= index + 1'b1;
                if (index == '0)
                    first <= code;
                pair_sum <= pair_total;
                if (saturated)
                    clipped <= 1'b1;
                if (index == 5'(LAST)) begin
                    phase <= CLOSE;
                    calm <= '0;
                    tries <= tries + 1'b1;
                    trend <= (code > first) ? 2'sd1 : (code < first) ? -2'sd1 : 2'sd0;

                    // a pair that touched either end of the tdc is dropped
                    if (clipped || saturated) begin
                        if (size > 4'd1)
                            size <= size - 1'b1;
                        if (tries == 4'(ATTEMPTS - 1)) begin
                            phase <= IDLE;
                            done <= 1'b1;
                        end
                    end else begin
                        sum <= sum + pair_total;
                        steps <= steps + 8'(size);
                        good <= good + 1'b1;
                        if (good == '0)
                            size <= size_next;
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
