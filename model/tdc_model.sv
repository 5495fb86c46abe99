`timescale 1ps / 1fs

// delays are read from the parameter file at run time
/* verilator lint_off ZERODLY */

module tdc_model (
    input  logic        start,
    input  logic        stop,
    output logic [15:0] therm,
    output logic        early,
    input  real         vdd,
    input  real         vss,
    input  logic        check_range
);

    import model_params_pkg::*;

    localparam int DEPTH = 8;

    realtime edge_time [DEPTH];
    logic    edge_level [DEPTH];
    int      edges;
    real     lsb_ps;
    real     lowest_ps;
    real     highest_ps;
    real     view_ps;
    real     dt_ps;
    logic [15:0] held;
    logic    early_held;

    // start level just before time at, from the recorded edges
    function automatic logic level_before(input realtime at);
        int slot;

        for (int back = 1; back <= DEPTH && back <= edges; back++) begin
            slot = (edges - back) % DEPTH;
            if (edge_time[slot] < at)
                return edge_level[slot];
        end
        if (edges <= DEPTH)
            return 1'b0;
        return ~edge_level[edges % DEPTH];
    endfunction

    // the line is readable one mean lsb beyond either end threshold of either side
    initial begin
        therm = '0;
        early = 1'b0;
        held = '0;
        early_held = 1'b0;
        edges = 0;
        dt_ps = 0.0;
        load_model_params();
        lsb_ps = (tdc_thresholds_ps[STAGES - 1] - tdc_thresholds_ps[0]) / real'(STAGES - 1);
        lowest_ps = tdc_thresholds_ps[0] - 0.5 * (tdc_splits_ps[0] < 0.0 ? -tdc_splits_ps[0] : tdc_splits_ps[0])
                    - lsb_ps;
        highest_ps = tdc_thresholds_ps[STAGES - 1]
                     + 0.5 * (tdc_splits_ps[STAGES - 1] < 0.0 ? -tdc_splits_ps[STAGES - 1] : tdc_splits_ps[STAGES - 1])
                     + lsb_ps;
        view_ps = -lowest_ps;
        if (-tdc_early_threshold_ps(1'b0) > view_ps)
            view_ps = -tdc_early_threshold_ps(1'b0);
        if (-tdc_early_threshold_ps(1'b1) > view_ps)
            view_ps = -tdc_early_threshold_ps(1'b1);
        if (view_ps < 0.0)
            view_ps = 0.0;
    end

    always @(start) begin
        if ($isunknown(start) && $realtime > 0.0)
            model_error($sformatf("tdc: start is unknown at %0.3f ps", $realtime));
        edge_time[edges % DEPTH] = $realtime;
        edge_level[edges % DEPTH] = start;
        edges++;
    end

    // every tap holds the start level of its own delay before the stop edge, as the line does,
    // so a start edge that comes after the stop edge is read too
    always @(posedge stop) begin : sample
        realtime          stop_time;
        realtime          rise_time;
        logic      [15:0] taps;
        bit               found;
        int               slot;
        logic             early_now;

        stop_time = $realtime;
        if ($isunknown(stop))
            model_error($sformatf("tdc: stop is unknown at %0.3f ps", stop_time));
        #(view_ps);

        // each flop leans toward its own previous bit
        for (int k = 0; k < STAGES; k++)
            taps[k] = level_before(stop_time - tdc_threshold_ps(k, held[k]));
        therm <= taps;
        early_now = level_before(stop_time - tdc_early_threshold_ps(early_held));
        early <= early_now;
        held = taps;
        early_held = early_now;

        found = 1'b0;
        rise_time = 0.0;
        for (int back = 1; back <= DEPTH && back <= edges && !found; back++) begin
            slot = (edges - back) % DEPTH;
            if (edge_level[slot] === 1'b1) begin
                found = 1'b1;
                rise_time = edge_time[slot];
            end
        end
        if (found)
            dt_ps = stop_time - rise_time;

        if ($isunknown(taps))
            model_error($sformatf("tdc: start unknown in the line at the stop edge at %0.3f ps", stop_time));
        else if (check_range === 1'b1) begin
            if (!found)
                model_error($sformatf("tdc: no start edge before the stop edge at %0.3f ps", stop_time));
            else if (dt_ps < lowest_ps || dt_ps > highest_ps)
                model_error($sformatf("tdc: no start edge within %0.3f to %0.3f ps of the stop edge at %0.3f ps (dt = %0.3f ps)",
                                      lowest_ps, highest_ps, stop_time, dt_ps));
        end
    end

endmodule
