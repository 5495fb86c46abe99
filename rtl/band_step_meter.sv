`timescale 1ns / 1ps

module band_step_meter #(
    parameter int PAIRS = 4,
    parameter int ATTEMPTS = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               upward,
    input  logic [7:0]         trial,
    input  logic               direct,
    input  logic signed [4:0]  code,
    input  logic               saturated,
    input  logic [15:0]        inverse,
    output logic               done,
    output logic               hold,
    output logic signed [8:0]  shift,
    output logic signed [1:0]  band_offset,
    output logic [7:0]         step
);

    localparam int LAST = 4 * PAIRS;
    localparam int PAIRS_LOG2 = $clog2(PAIRS);

    typedef enum logic [2:0] {
        IDLE,
        WAIT_COARSE,
        COARSE,
        WAIT_FINE,
        FINE,
        RESULT
    } phase_t;

    phase_t             phase;
    logic [5:0]         index;
    logic               up;
    logic               good;
    logic [2:0]         tries;
    logic               clipped;
    logic signed [4:0]  first;
    logic signed [4:0]  last_code;
    logic signed [5:0]  zigzag;
    logic signed [8:0]  coarse;
    logic signed [8:0]  remainder;
    logic signed [6:0]  residual;
    logic signed [6:0]  factor;
    logic signed [23:0] product;
    logic signed [10:0] scaled;
    logic signed [10:0] base;
    logic signed [10:0] result;
    logic               ready;
    logic               begin_coarse;
    logic               begin_fine;
    logic [5:0]         offset;
    logic               odd;
    logic signed [8:0]  opposite;
    logic               straight;
    logic               own_first;
    logic               own_first_next;
    logic signed [8:0]  reading;
    logic signed [8:0]  magnitude;
    logic               moves;

    // radix-4 Booth product with an addend, the rows summed by ripple carries
    function automatic logic signed [23:0] multiply(input logic signed [6:0] multiplier,
                                                    input logic [15:0] multiplicand,
                                                    input logic signed [23:0] addend);
        logic [23:0] sum;
        logic [7:0]  bits;
        logic [2:0]  digit;
        logic [17:0] row;
        logic        negative;
        logic        carry;
        logic        term;
        sum = addend;
        bits = {multiplier, 1'b0};
        for (int pair = 0; pair < 4; pair++) begin
            digit = (pair == 3) ? {bits[7], bits[7:6]} : bits[2 * pair +: 3];
            negative = digit[2] && !(digit[1] && digit[0]);
            case (digit)
                3'b001, 3'b010, 3'b101, 3'b110: row = 18'(multiplicand);
                3'b011, 3'b100:                 row = 18'(multiplicand) << 1;
                default:                        row = '0;
            endcase
            if (negative)
                row = ~row;
            carry = negative;
            for (int position = 2 * pair; position < 24; position++) begin
                term = (position - 2 * pair < 18) ? row[position - 2 * pair] : negative;
                {carry, sum[position]} = {1'b0, sum[position]} + {1'b0, term} + {1'b0, carry};
            end
        end
        return sum;
    endfunction

    // each reading starts on the side of zero that its first step moves away from
    assign ready = !saturated && (up ? (code >= -5'sd1 && code <= 5'sd2) : (code >= -5'sd2 && code <= 5'sd1));
    assign begin_coarse = phase == WAIT_COARSE && ready;
    assign begin_fine = phase == WAIT_FINE && ready;

    // coarse reading over one cycle, the residual slope is g (H - trial) with the sign of the band step.
    // The fine reading alternates the band step with the rest of the coarse H on fine, then repeats the
    // cycles without either to take out the drift of the held integrator.
    assign remainder = coarse - opposite;
    assign residual = 7'(zigzag) - (7'(last_code) - 7'(first) - 7'(zigzag));

    // One product serves both readings, the coarse one in its second cycle and the fine one in RESULT.
    // The fine reading's last code is registered and its product taken a cycle later, which keeps the
    // product out of the half period after word. The step still comes with done.
    assign factor = (phase == RESULT) ? residual : 7'(6'(code) - 6'(first));
    assign product = multiply(factor, inverse, (phase == RESULT) ? (24'sd1 <<< (11 + PAIRS_LOG2)) : 24'sd2048);
    assign scaled = (phase == RESULT) ? 11'(product >>> (12 + PAIRS_LOG2)) : 11'(product >>> 12);
    assign base = (phase == RESULT) ? 11'(coarse) : 11'(opposite);
    assign result = base + (scaled ^ {11{up}}) + 11'(up);

    // near an end of the fine range (a hop) the band steps straight by the coarse H, which keeps e small;
    // near the middle fine could not move that far, so the step stays at the trial value with the rest
    // of the coarse H taken on fine at the own band
    assign reading = straight ? coarse : opposite;

    // near the middle each band cycle moves e by about g (H - 64) one way and each cycle at the own band
    // brings it back, so the zigzag lies on one side of its start. A reading that starts on the side the
    // band cycle moves towards takes the own-band cycle first, which keeps e off the end of the line.
    assign own_first_next = !straight && (up ? code < 5'sd0 : code > 5'sd0);

    assign offset = index + 1'b1;
    assign odd = offset[0] ^ own_first;

    always_comb begin
        hold = 1'b0;
        moves = 1'b0;
        magnitude = '0;
        if (begin_coarse) begin
            hold = 1'b1;
            moves = 1'b1;
            magnitude = opposite;
        end else if (begin_fine && own_first_next) begin
            hold = 1'b1;
            magnitude = remainder;
        end else if (begin_fine) begin
            hold = 1'b1;
            moves = 1'b1;
            magnitude = reading;
        end else if (phase == COARSE && index == '0) begin
            hold = 1'b1;
        end else if (phase == FINE && offset < 6'(LAST)) begin
            hold = 1'b1;
            if (offset < 6'(2 * PAIRS) && !odd) begin
                moves = 1'b1;
                magnitude = reading;
            end else if (offset < 6'(2 * PAIRS) && !straight) begin
                magnitude = remainder;
            end
        end
    end

    assign shift = up ? -magnitude : magnitude;
    assign band_offset = !moves ? 2'sd0 : up ? 2'sd1 : -2'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            up <= 1'b1;
            first <= '0;
            last_code <= '0;
            zigzag <= '0;
            coarse <= 9'd64;
            opposite <= 9'd64;
            straight <= 1'b0;
            own_first <= 1'b0;
            good <= 1'b0;
            tries <= '0;
            clipped <= 1'b0;
            step <= 8'd0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase <= WAIT_COARSE;
                up <= upward;
                opposite <= $signed({1'b0, trial});
                straight <= direct;
                good <= 1'b0;
                tries <= '0;
            end else begin
                case (phase)
                    WAIT_COARSE:
                        if (begin_coarse) begin
                            phase <= COARSE;
                            index <= '0;
                        end
                    COARSE: begin
                        index <= index + 1'b1;
                        first <= code;
                        if (index == 6'd1) begin
                            coarse <= 9'(result);
                            phase <= WAIT_FINE;
                        end
                    end
                    WAIT_FINE:
                        if (begin_fine) begin
                            phase <= FINE;
                            index <= '0;
                            own_first <= own_first_next;
                            clipped <= 1'b0;
                        end
                    FINE: begin
                        index <= index + 1'b1;
                        if (saturated)
                            clipped <= 1'b1;
                        if (index == '0)
                            first <= code;
                        if (index == 6'(2 * PAIRS))
                            zigzag <= 6'(code) - 6'(first);
                        if (index == 6'(LAST)) begin
                            tries <= tries + 1'b1;
                            phase <= WAIT_FINE;
                            if (!(clipped || saturated)) begin
                                good <= 1'b1;
                                phase <= RESULT;
                                last_code <= code;
                            end else if (tries == 3'(ATTEMPTS - 1)) begin
                                phase <= RESULT;
                            end
                        end
                    end
                    RESULT: begin
                        // no clean fine reading leaves the coarse one
                        if (!good)
                            step <= 8'(coarse);
                        else
                            step <= (result < 11'sd0) ? 8'd0 : (result > 11'sd255) ? 8'd255 : 8'(result);
                        phase <= IDLE;
                        done <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
