// band_search of commit 5dde223, renamed band_search_reference: the loop reference of tests/logic/tb_akita_logic_compare.sv instantiates it
`timescale 1ns / 1ps

module band_search_reference #(
    parameter int WIDTH = 10,
    parameter int SETTLE = 4,
    parameter int SHORT = 64,
    parameter int LONG = 128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] count,
    output logic             done,
    output logic [4:0]       band_next,
    output logic             too_slow,
    output logic             too_fast,
    output logic             slower,
    output logic [WIDTH-1:0] fast_count,
    output logic [WIDTH-1:0] slow_count,
    output logic             end_start,
    output logic             end_top,
    output logic             at_end,
    output logic [WIDTH-1:0] end_count
);

    typedef enum logic [2:0] {
        IDLE,
        STEP,
        FAST,
        SLOW,
        EDGE
    } phase_t;

    phase_t           phase;
    logic [7:0]       timer;
    logic             counting;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] measured;
    logic [4:0]       result;
    logic [2:0]       bit_index;
    logic [4:0]       kept;
    logic [4:0]       band;
    logic [WIDTH-1:0] fast_distance;
    logic [WIDTH-1:0] slow_distance;
    logic [7:0]       window;
    logic             finish;
    logic             beyond_slow;
    logic             beyond_fast;

    assign measured = count - first;
    assign window = (phase == STEP) ? 8'(SHORT) : 8'(LONG);

    assign fast_distance = (fast_count > WIDTH'(LONG)) ? fast_count - WIDTH'(LONG) : WIDTH'(LONG) - fast_count;
    assign slow_distance = (measured > WIDTH'(LONG)) ? measured - WIDTH'(LONG) : WIDTH'(LONG) - measured;

    // a tie keeps the bit, which is the slower half
    assign kept = (measured >= WIDTH'(SHORT)) ? band : result;

    // an end band that misses the ratio at fine 64 is counted again with fine at its own end
    // (band 0 at fine 0, band 31 at fine 127) before the ratio is declared out of reach
    assign finish = phase != IDLE && counting && timer == window - 1'b1;
    assign beyond_slow = band == 5'd1 && fast_count < WIDTH'(LONG);
    assign beyond_fast = band == 5'd31 && measured > WIDTH'(LONG);
    assign end_start = !start && finish && phase == SLOW && (beyond_slow || beyond_fast);
    assign end_top = band == 5'd31;

    // next band, registered here and by the top in the same edge
    always_comb begin
        band_next = band;
        if (start)
            band_next = 5'd16;
        else if (end_start)
            band_next = beyond_fast ? 5'd31 : 5'd0;
        else if (finish)
            case (phase)
                STEP:
                    if (bit_index == 3'd0)
                        band_next = (kept == 5'd31) ? 5'd30 : kept;
                    else
                        band_next = kept | (5'd1 << (bit_index - 1'b1));
                FAST:
                    band_next = band + 1'b1;
                SLOW:
                    band_next = (slow_distance > fast_distance) ? band - 1'b1 : band;
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            counting <= 1'b0;
            first <= '0;
            result <= '0;
            bit_index <= '0;
            band <= 5'd16;
            done <= 1'b0;
            too_slow <= 1'b0;
            too_fast <= 1'b0;
            slower <= 1'b0;
            fast_count <= '0;
            slow_count <= '0;
            at_end <= 1'b0;
            end_count <= '0;
        end else begin
            done <= 1'b0;
            band <= band_next;
            if (start) begin
                phase <= STEP;
                timer <= '0;
                counting <= 1'b0;
                result <= '0;
                bit_index <= 3'd4;
                too_slow <= 1'b0;
                too_fast <= 1'b0;
                at_end <= 1'b0;
            end else if (phase != IDLE) begin
                timer <= timer + 1'b1;

                // settling, then the counting window
                if (!counting && timer == 8'(SETTLE - 1)) begin
                    counting <= 1'b1;
                    timer <= '0;
                    first <= count;
                end else if (counting && timer == window - 1'b1) begin
                    counting <= 1'b0;
                    timer <= '0;
                    case (phase)
                        STEP: begin
                            result <= kept;
                            bit_index <= bit_index - 1'b1;
                            if (bit_index == 3'd0)
                                phase <= FAST;
                        end
                        FAST: begin
                            fast_count <= measured;
                            phase <= SLOW;
                        end
                        SLOW: begin
                            slow_count <= measured;
                            if (end_start) begin
                                phase <= EDGE;
                                slower <= beyond_fast;
                            end else begin
                                phase <= IDLE;
                                done <= 1'b1;
                                slower <= slow_distance <= fast_distance;
                            end
                        end
                        default: begin
                            end_count <= measured;
                            phase <= IDLE;
                            done <= 1'b1;
                            at_end <= 1'b1;
                            too_slow <= band == 5'd0 && measured < WIDTH'(LONG);
                            too_fast <= band == 5'd31 && measured > WIDTH'(LONG);
                        end
                    endcase
                end
            end
        end
    end

endmodule
