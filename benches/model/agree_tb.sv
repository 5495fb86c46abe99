`timescale 1ps / 1fs

module agree_tb;

    localparam real RELEASE_PS = 500.0;
    localparam int  MAX_EDGES = 256;


    // the register block has no delays, so the bus clock runs far above its 250 MHz rating to fit
    // the presets into the short reset
    localparam real BUS_HALF_PS = 10.0;

    logic              ref_in;
    logic              rst_n;
    logic              bus_clk;
    logic              bus_rst_n;
    logic              psel;
    logic              penable;
    logic              pwrite;
    logic [5:0]        paddr;
    logic [31:0]       pwdata;
    logic [31:0]       prdata;
    logic              pready;
    logic              pslverr;
    logic              clk_out;
    logic [4:0]        band;
    logic [6:0]        fine;
    logic [3:0]        fine_sub;
    logic              dco_en;
    logic [2:0]        p;
    logic [1:0]        s;
    logic [3:0]        state;
    logic              locked;
    logic              lock_lost;
    logic [2:0]        error_code;
    logic signed [4:0] code;
    logic              early;
    logic [22:0]       integrator;
    logic [11:0]       kp;
    logic [11:0]       ki;
    logic [11:0]       trim_g;
    logic [7:0]        band_step;
    logic              ref_clk;
    logic              div_clk;
    logic              dco_clk;
    real               vdd;
    real               temp;
    real               ref_rise_ps;
    real               div_rise_ps;
    real               dco_rise_ps;
    real               edge_offset_ps;
    int                model_errors;

    int                ratio_p;
    int                ratio_s;
    int                band_value;
    int                integrator_value;
    int                kp_value;
    int                ki_value;
    int                start_fine;
    int                integrator_quarter;
    int                residue;
    int                held_before;
    int                bank_offset;
    int                bank_mode;
    int                last_sub;
    int                error_1;
    int                error_2;
    int                lfsr;

    akita_model_top top (
        .ref_in              (ref_in),
        .rst_n               (rst_n),
        .bus_clk             (bus_clk),
        .bus_rst_n           (bus_rst_n),
        .psel                (psel),
        .penable             (penable),
        .pwrite              (pwrite),
        .paddr               (paddr),
        .pwdata              (pwdata),
        .prdata              (prdata),
        .pready              (pready),
        .pslverr             (pslverr),
        .vdd                 (vdd),
        .temp                (temp),
        .tdc_check_range     (1'b0),
        .clk_out             (clk_out),
        .band                (band),
        .fine                (fine),
        .fine_sub            (fine_sub),
        .dco_en              (dco_en),
        .p                   (p),
        .s                   (s),
        .state               (state),
        .locked              (locked),
        .lock_lost           (lock_lost),
        .error_code          (error_code),
        .code                (code),
        .early               (early),
        .integrator          (integrator),
        .kp                  (kp),
        .ki                  (ki),
        .trim_g              (trim_g),
        .band_step           (band_step),
        .ref_clk             (ref_clk),
        .div_clk             (div_clk),
        .dco_clk             (dco_clk),
        .ref_rise_ps         (ref_rise_ps),
        .div_rise_ps         (div_rise_ps),
        .dco_rise_ps         (dco_rise_ps),
        .edge_offset_ps      (edge_offset_ps),
        .model_errors        (model_errors)
    );

    string   edges_path;
    string   record_path;
    real     high_ps;
    real     stop_ps;
    real     edges [MAX_EDGES];
    int      edge_count;
    int      record_file;

    `include "akita_bus_host.svh"

    task automatic read_edges();
        int  file;
        int  found;
        real value;
        file = $fopen(edges_path, "r");
        if (file == 0)
            $fatal(1, "agree_tb: can't open %s", edges_path);
        edge_count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%f\n", value);
            if (found != 1)
                $fatal(1, "agree_tb: can't read edge %0d of %s", edge_count + 1, edges_path);
            if (edge_count == MAX_EDGES)
                $fatal(1, "agree_tb: more than %0d edges in %s", MAX_EDGES, edges_path);
            if (edge_count > 0 && value < edges[edge_count - 1] + high_ps)
                $fatal(1, "agree_tb: edge %0d at %0.3f ps comes before the last one falls", edge_count + 1,
                       value);
            edges[edge_count] = value;
            edge_count++;
        end
        $fclose(file);
        if (edge_count == 0)
            $fatal(1, "agree_tb: no edges in %s", edges_path);
        if (edges[0] <= RELEASE_PS)
            $fatal(1, "agree_tb: the first edge at %0.3f ps comes before the reset is released", edges[0]);
    endtask

    // reference source: rising edges at the listed times, high for high_ps
    initial begin : reference
        ref_in = 1'b0;
        wait (edge_count > 0);
        for (int k = 0; k < edge_count; k++) begin
            #(edges[k] - $realtime);
            ref_in = 1'b1;
            #(high_ps);
            ref_in = 1'b0;
        end
    end

    always @(posedge ref_clk)
        if (record_file != 0) begin : record_reference
            realtime moment;
            moment = $realtime;
            #1.0;
            $fwrite(record_file, "ref %0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", moment, state,
                    code, fine, fine_sub, integrator, top.logic_top.core.filter.residue,
                    top.logic_top.core.filter.error_1, top.logic_top.core.filter.error_2,
                    top.logic_top.core.filter.lfsr, top.logic_top.core.filter.integrator_quarter,
                    top.logic_top.core.filter.held_before, top.logic_top.core.filter.bank_offset,
                    top.logic_top.core.filter.bank_mode, top.logic_top.core.filter.last_sub);
        end

    always @(posedge div_clk)
        if (record_file != 0)
            $fwrite(record_file, "div %0.4f\n", $realtime);

    // A preset loads the integrator alone, so every other register of the filter (the integrator's two
    // bits below, fine, the residue and its held flag, the bank's registered offset, mode, kept code,
    // errors and LFSR) is set from the run's own record after the edge that leaves the start state, and
    // held until the filter's first edge takes it. The hold blocks that edge's own update. The bank's
    // code follows from these registers.
    initial begin : state_preset
        wait (edge_count > 0);
        repeat (2) @(posedge ref_clk);
        #0.5;
        force top.logic_top.core.filter.integrator_quarter = 2'(integrator_quarter);
        force top.logic_top.core.filter.fine = 7'(start_fine);
        force top.logic_top.core.filter.residue = 16'(residue);
        force top.logic_top.core.filter.held_before = 1'(held_before);
        force top.logic_top.core.filter.bank_offset = 20'(bank_offset);
        force top.logic_top.core.filter.bank_mode = 2'(bank_mode);
        force top.logic_top.core.filter.last_sub = 4'(last_sub);
        force top.logic_top.core.filter.error_1 = 14'(error_1);
        force top.logic_top.core.filter.error_2 = 14'(error_2);
        force top.logic_top.core.filter.lfsr = 15'(lfsr);
        #(high_ps);
        release top.logic_top.core.filter.integrator_quarter;
        release top.logic_top.core.filter.fine;
        release top.logic_top.core.filter.residue;
        release top.logic_top.core.filter.held_before;
        release top.logic_top.core.filter.bank_offset;
        release top.logic_top.core.filter.bank_mode;
        release top.logic_top.core.filter.last_sub;
        release top.logic_top.core.filter.error_1;
        release top.logic_top.core.filter.error_2;
        release top.logic_top.core.filter.lfsr;
    end

    initial begin : run
        if (!$value$plusargs("edges=%s", edges_path))
            $fatal(1, "agree_tb: no +edges=PATH");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "agree_tb: no +record=PATH");
        if (!$value$plusargs("high_ps=%f", high_ps))
            $fatal(1, "agree_tb: no +high_ps=");
        if (!$value$plusargs("stop_ps=%f", stop_ps))
            $fatal(1, "agree_tb: no +stop_ps=");
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "agree_tb: no +vdd=");
        if (!$value$plusargs("temp=%f", temp))
            $fatal(1, "agree_tb: no +temp=");
        if (!$value$plusargs("ratio_p=%d", ratio_p) || !$value$plusargs("ratio_s=%d", ratio_s))
            $fatal(1, "agree_tb: no +ratio_p= or +ratio_s=");
        if (!$value$plusargs("band=%d", band_value) || !$value$plusargs("integrator=%d", integrator_value))
            $fatal(1, "agree_tb: no +band= or +integrator=");
        if (!$value$plusargs("kp=%d", kp_value) || !$value$plusargs("ki=%d", ki_value))
            $fatal(1, "agree_tb: no +kp= or +ki=");
        if (!$value$plusargs("fine=%d", start_fine) || !$value$plusargs("integrator_quarter=%d", integrator_quarter))
            $fatal(1, "agree_tb: no +fine= or +integrator_quarter=");
        if (!$value$plusargs("residue=%d", residue) || !$value$plusargs("held_before=%d", held_before))
            $fatal(1, "agree_tb: no +residue= or +held_before=");
        if (!$value$plusargs("bank_offset=%d", bank_offset) || !$value$plusargs("bank_mode=%d", bank_mode)
            || !$value$plusargs("last_sub=%d", last_sub))
            $fatal(1, "agree_tb: no +bank_offset=, +bank_mode= or +last_sub=");
        if (!$value$plusargs("error_1=%d", error_1) || !$value$plusargs("error_2=%d", error_2)
            || !$value$plusargs("lfsr=%d", lfsr))
            $fatal(1, "agree_tb: no +error_1=, +error_2= or +lfsr=");
        record_file = 0;
        rst_n = 1'b0;
        bus_clk = 1'b0;
        bus_rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        read_edges();
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "agree_tb: can't open %s", record_path);

        // presets over the bus while in reset
        fork
            begin
                #(BUS_HALF_PS) bus_rst_n = 1'b1;
                bus_write(RATIO, 32'(4 * ratio_p + ratio_s));
                bus_write(BAND, 32'(band_value));
                bus_write(INTEGRATOR, 32'(integrator_value));
                bus_write(GAINS, {4'd0, 12'(ki_value), 4'd0, 12'(kp_value)});
                bus_write(CTRL, 32'b1110);
                if (rst_n !== 1'b0)
                    $fatal(1, "agree_tb: reset released before the presets were written");
            end
            #(RELEASE_PS) rst_n = 1'b1;
        join
        #(stop_ps - $realtime);
        $fclose(record_file);
        record_file = 0;
        $display("agree_tb: model_errors %0d", model_errors);
        $finish;
    end

endmodule
