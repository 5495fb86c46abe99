`timescale 1ps / 1fs

module tb_model_laws;

    int  codes [8] = '{0, 1, 63, 64, 86, 87, 88, 127};
    real vdd = 0.70;
    real vss = 0.0;
    real temp = 25.0;

    logic [4:0]  band;
    logic [6:0]  fine;
    logic        en;
    logic        dco_clk;
    logic        dco_div;
    logic [16:0] d = '0;
    logic        retime_clk = 1'b0;
    logic [16:0] q;

    dco_model dco (
        .band (band),
        .fine (fine),
        .fine_sub (4'd0),
        .en   (en),
        .clk  (dco_clk),
        .div  (dco_div),
        .vdd  (vdd),
        .vss  (vss),
        .temp (temp)
    );

    retime_model retime (
        .d   (d),
        .clk (retime_clk),
        .q   (q),
        .vdd (vdd),
        .vss (vss)
    );

    always @(q)
        if ($realtime > 0.0)
            $display("retime q %05h at %0.3f", q, $realtime);

    task automatic period_at(input int band_code, input int fine_code);
        realtime first;

        band = 5'(band_code);
        fine = 7'(fine_code);
        repeat (3) @(posedge dco_clk);
        first = $realtime;
        @(posedge dco_clk);
        $display("period band %0d fine %0d %0.6f", band_code, fine_code, $realtime - first);
    endtask

    initial begin
        band = 5'd10;
        fine = 7'd0;
        en = 1'b0;

        // d changes half way between clock edges, so each capture takes one word
        #1000.0 d = 17'h0a5a5;
        #1000.0 retime_clk = 1'b1;
        #1000.0 d = 17'h15a5a;
        #1000.0 retime_clk = 1'b0;
        #1000.0 d = 17'h00ff0;
        #1000.0 retime_clk = 1'b1;
        #1000.0 retime_clk = 1'b0;
        #1000.0;

        en = 1'b1;
        foreach (codes[k])
            period_at(10, codes[k]);
        en = 1'b0;
        $display("done");
        $finish;
    end

endmodule
