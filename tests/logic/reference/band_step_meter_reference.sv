// band_step_meter of commit ea97233, renamed band_step_meter_reference: the reference of tests/logic/tb_band_step_meter_compare.sv
// The fine reading's step is set in RESULT from its registered last code, as in the product RTL, by hand.
`timescale 1ns / 1ps

module band_step_meter_reference #(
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
    logic signed [5:0]  change;
    logic signed [23:0] coarse_product;
    logic signed [8:0]  coarse_next;
    logic signed [25:0] fine_product;
    logic signed [10:0] correction;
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

    // each reading starts on the side of zero that its first step moves away from
    assign ready = !saturated && (up ? (code >= -5'sd1 && code <= 5'sd2) : (code >= -5'sd2 && code <= 5'sd1));
    assign begin_coarse = phase == WAIT_COARSE && ready;
    assign begin_fine = phase == WAIT_FINE && ready;

    // coarse reading over one cycle, the residual slope is g (H - trial) with the sign of the band step
    assign change = 6'(code) - 6'(first);
    assign coarse_product = 24'(change) * $signed({8'd0, inverse});
    assign coarse_next = opposite + (up ? -9'((coarse_product + 24'sd2048) >>> 12)
                                               : 9'((coarse_product + 24'sd2048) >>> 12));
    assign remainder = coarse - opposite;

    // the fine reading alternates the band step with the rest of the coarse H on fine, then repeats
    // the cycles without either to take out the drift of the held integrator
    assign residual = 7'(zigzag) - (7'(last_code) - 7'(first) - 7'(zigzag));
    assign fine_product = 26'(residual) * $signed({10'd0, inverse});
    assign correction = 11'((fine_product + (26'sd1 <<< (11 + PAIRS_LOG2))) >>> (12 + PAIRS_LOG2));
    assign result = 11'(coarse) + (up ? -correction : correction);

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
        shift = '0;
        band_offset = '0;
        if (begin_coarse) begin
            hold = 1'b1;
            band_offset = up ? 2'sd1 : -2'sd1;
            shift = up ? -opposite : opposite;
        end else if (begin_fine && own_first_next) begin
            hold = 1'b1;
            shift = up ? -remainder : remainder;
        end else if (begin_fine) begin
            hold = 1'b1;
            band_offset = up ? 2'sd1 : -2'sd1;
            shift = up ? -reading : reading;
        end else if (phase == COARSE && index == '0) begin
            hold = 1'b1;
        end else if (phase == FINE && offset < 6'(LAST)) begin
            hold = 1'b1;
            if (offset < 6'(2 * PAIRS) && !odd) begin
                band_offset = up ? 2'sd1 : -2'sd1;
                shift = up ? -reading : reading;
            end else if (offset < 6'(2 * PAIRS) && !straight) begin
                shift = up ? -remainder : remainder;
            end
        end
    end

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
                            coarse <= coarse_next;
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
