`timescale 1ps / 1fs

module bringup_tb;

    import model_params_pkg::*;

    import "DPI-C" function int bringup_begin(input int kind, input int ratio);
    import "DPI-C" function int bringup_step(input int read_data, input int bus_error, output int offset,
                                             output int data);
    import "DPI-C" function string bringup_report();
    import "DPI-C" function void bringup_end();

    localparam int PROGRAM_BRINGUP = 1;
    localparam int PROGRAM_RELOCK = 2;

    localparam int REQUEST_READ = 1;
    localparam int REQUEST_WRITE = 2;
    localparam int REQUEST_WAIT = 3;
    localparam int REQUEST_DISTURB = 4;
    localparam int REQUEST_DONE = 5;

    localparam int CTRL_HOLD = 1;

    localparam real REF_PERIOD_PS = 4000.0;
    localparam real BUS_HALF_PS = 5000.0;
    localparam real BUS_START_PS = 1300.0;

    // a torn STATUS read takes these bits from the new value and the rest from the last read
    localparam logic [31:0] TEAR_NEW_BITS = 32'h0000_01ff;
    localparam logic [31:0] ERROR_BITS = 32'h0000_0700;

    // a case that runs past either count is cut off and reported incomplete
    localparam int CASE_CYCLES = 12000;
    localparam int CASE_ACCESSES = 4000;

    localparam int START_CYCLES = 8;
    localparam int WATCH_CYCLES = 64;

    // outputs are read this long after each ref_clk edge, once the logic has updated
    localparam real SAMPLE_PS = 1.0;

    logic        ref_in;
    logic        rst_n;
    logic        bus_clk;
    logic        bus_rst_n;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    real         vdd;
    real         temp;
    logic        tdc_check_range;

    logic        clk_out;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic [3:0]  fine_sub;
    logic        dco_en;
    logic [2:0]  p;
    logic [1:0]  s;
    logic [3:0]  state;
    logic        locked;
    logic        lock_lost;
    logic [2:0]  error_code;
    logic [4:0]  code;
    logic        early;
    logic [22:0] integrator;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [11:0] trim_g;
    logic [7:0]  band_step;
    logic        ref_clk;
    logic        div_clk;
    logic        dco_clk;
    real         ref_rise_ps;
    real         div_rise_ps;
    real         dco_rise_ps;
    real         edge_offset_ps;
    int          model_errors;

    `include "akita_bus_host.svh"

    akita_model_top dut (
        .ref_in          (ref_in),
        .rst_n           (rst_n),
        .bus_clk         (bus_clk),
        .bus_rst_n       (bus_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .vdd             (vdd),
        .temp            (temp),
        .tdc_check_range (tdc_check_range),
        .clk_out         (clk_out),
        .band            (band),
        .fine            (fine),
        .fine_sub        (fine_sub),
        .dco_en          (dco_en),
        .p               (p),
        .s               (s),
        .state           (state),
        .locked          (locked),
        .lock_lost       (lock_lost),
        .error_code      (error_code),
        .code            (code),
        .early           (early),
        .integrator      (integrator),
        .kp              (kp),
        .ki              (ki),
        .trim_g          (trim_g),
        .band_step       (band_step),
        .ref_clk         (ref_clk),
        .div_clk         (div_clk),
        .dco_clk         (dco_clk),
        .ref_rise_ps     (ref_rise_ps),
        .div_rise_ps     (div_rise_ps),
        .dco_rise_ps     (dco_rise_ps),
        .edge_offset_ps  (edge_offset_ps),
        .model_errors    (model_errors)
    );

    // reference and bus clock

    real ref_period;
    real ref_phase;

    ref_source reference (
        .period_ps (ref_period),
        .phase_ps  (ref_phase),
        .clk       (ref_in)
    );

    initial begin
        bus_clk = 1'b0;
        #(BUS_START_PS);
        forever begin
            bus_clk = 1'b1;
            #(BUS_HALF_PS);
            bus_clk = 1'b0;
            #(BUS_HALF_PS);
        end
    end

    // case observations

    bit      watching;
    int      case_cycles;
    int      accesses;
    int      bus_errors;
    int      bad_offsets;
    int      locked_cycles;
    int      errors_at_start;
    bit      tear;
    bit      status_seen;
    int      last_status;
    int      torn_reads;
    int      mixed_errors;
    realtime release_time;
    realtime lock_time;
    realtime disturb_time;
    realtime lost_time;
    realtime relock_time;

    always @(posedge ref_clk) begin
        #(SAMPLE_PS);
        if (watching) begin
            case_cycles++;
            if (release_time >= 0.0 && locked === 1'b1)
                locked_cycles++;
            if (release_time >= 0.0 && lock_time < 0.0 && locked === 1'b1)
                lock_time = $realtime - SAMPLE_PS;
            if (disturb_time >= 0.0 && lost_time < 0.0 && lock_lost === 1'b1)
                lost_time = $realtime - SAMPLE_PS;
            if (lost_time >= 0.0 && relock_time < 0.0 && locked === 1'b1)
                relock_time = $realtime - SAMPLE_PS;
        end
    end

    function automatic real microseconds(input realtime later, input realtime earlier);
        if (later < 0.0 || earlier < 0.0)
            return -1.0;
        return (later - earlier) * 1.0e-6;
    endfunction

    // one transfer of the code; an unknown prdata or pslverr, or pready low, is a bus error
    task automatic transfer(input bit write, input int offset, input int data, output int read_data,
                            output int error);
        logic [31:0] word;
        logic        refused;

        read_data = 0;
        error = 1;
        if (offset < 0 || offset > 63) begin
            bad_offsets++;
            return;
        end
        bus_transfer(write, 6'(offset), 32'(data), word, refused);
        read_data = write ? 0 : int'(word);
        error = refused === 1'b0 && pready === 1'b1 && (write || !$isunknown(word)) ? 0 : 1;
        accesses++;
        if (error != 0)
            bus_errors++;
        if (tear && !write && offset == int'(STATUS) && error == 0)
            read_data = torn_status(read_data);
        if (write && offset == int'(CTRL) && (data & CTRL_HOLD) == 0 && error == 0) begin
            release_time = $realtime;
            lock_time = -1.0;
        end
    endtask

    // a read whose value differs from the last STATUS read mixes the two, as if the high bits had
    // not yet passed the synchroniser: error 0 to 3 reads as 1
    function automatic int torn_status(input int value);
        int torn;

        torn = value;
        if (status_seen && value != last_status) begin
            torn = (value & TEAR_NEW_BITS) | (last_status & ~TEAR_NEW_BITS);
            torn_reads++;
            if ((torn & ERROR_BITS) != (value & ERROR_BITS) && (torn & ERROR_BITS) != (last_status & ERROR_BITS))
                mixed_errors++;
        end
        status_seen = 1'b1;
        last_status = value;
        return torn;
    endfunction

    task automatic wait_cycles(input int cycles);
        for (int k = 0; k < cycles && case_cycles <= CASE_CYCLES; k++)
            @(posedge ref_clk);
    endtask

    task automatic reset_dut();
        watching = 1'b0;
        tdc_check_range = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        rst_n = 1'b0;
        bus_rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        bus_rst_n = 1'b1;
        @(negedge ref_in);
        rst_n = 1'b1;
        repeat (START_CYCLES) @(posedge ref_clk);
    endtask

    // one program of the bring-up code from its own reset, then the loop watched for WATCH_CYCLES

    task automatic run_case(input string name, input string kind, input int code_program, input int ratio,
                            input bit torn);
        int    request;
        int    offset;
        int    data;
        int    read_data;
        int    error;
        bit    complete;
        bit    was_locked;
        int    held;
        int    fine_low;
        int    fine_high;
        int    at_band;
        int    at_band_step;
        int    at_trim_g;
        int    at_kp;
        int    at_ki;
        string report;

        reset_dut();
        case_cycles = 0;
        accesses = 0;
        bus_errors = 0;
        bad_offsets = 0;
        locked_cycles = 0;
        release_time = -1.0;
        lock_time = -1.0;
        disturb_time = -1.0;
        lost_time = -1.0;
        relock_time = -1.0;
        errors_at_start = model_errors;
        tear = torn;
        status_seen = 1'b0;
        last_status = 0;
        torn_reads = 0;
        mixed_errors = 0;
        watching = 1'b1;

        if (bringup_begin(code_program, ratio) != 0)
            $fatal(1, "bringup_tb: the bring-up code did not start for case %s", name);
        complete = 1'b0;
        read_data = 0;
        error = 0;
        forever begin
            if (case_cycles > CASE_CYCLES || accesses > CASE_ACCESSES)
                break;
            request = bringup_step(read_data, error, offset, data);
            read_data = 0;
            error = 0;
            if (request == REQUEST_READ)
                transfer(1'b0, offset, 0, read_data, error);
            else if (request == REQUEST_WRITE)
                transfer(1'b1, offset, data, read_data, error);
            else if (request == REQUEST_WAIT)
                wait_cycles(data);
            else if (request == REQUEST_DISTURB) begin
                ref_phase = ref_phase + REF_PERIOD_PS / 2.0;
                disturb_time = $realtime;
            end else begin
                complete = request == REQUEST_DONE;
                break;
            end
        end
        report = bringup_report();
        bringup_end();

        // what the code read against the loop itself
        at_band = int'(band);
        at_band_step = int'(band_step);
        at_trim_g = int'(trim_g);
        at_kp = int'(kp);
        at_ki = int'(ki);
        was_locked = locked === 1'b1;
        tdc_check_range = was_locked;
        held = 0;
        fine_low = 127;
        fine_high = 0;
        for (int k = 0; k < WATCH_CYCLES; k++) begin
            @(posedge ref_clk);
            #(SAMPLE_PS);
            if (locked === 1'b1 && lock_lost === 1'b0 && error_code === 3'd0)
                held++;
            if (int'(fine) < fine_low)
                fine_low = int'(fine);
            if (int'(fine) > fine_high)
                fine_high = int'(fine);
        end
        tdc_check_range = 1'b0;
        watching = 1'b0;
        tear = 1'b0;

        $display("result %s %s ratio %0d complete %0d accesses %0d bus_errors %0d bad_offsets %0d cycles %0d lock_us %0.4f lost_after_us %0.4f relock_us %0.4f locked_cycles %0d was_locked %0d held %0d watched %0d dut_band %0d dut_fine_low %0d dut_fine_high %0d dut_band_step %0d dut_trim_g %0d dut_kp %0d dut_ki %0d dut_state %0d dut_error %0d dut_lock_lost %0d model_errors %0d torn_reads %0d mixed_errors %0d%s",
                 name, kind, ratio, complete, accesses, bus_errors, bad_offsets, case_cycles,
                 microseconds(lock_time, release_time), microseconds(lost_time, disturb_time),
                 microseconds(relock_time, disturb_time), locked_cycles, was_locked, held, WATCH_CYCLES,
                 at_band, fine_low, fine_high, at_band_step, at_trim_g, at_kp, at_ki, state, error_code,
                 lock_lost, model_errors - errors_at_start, torn_reads, mixed_errors, report);
    endtask

    // case list

    initial begin : runner
        string path;
        string kind;
        string name;
        int    file;
        int    found;
        int    ratio;
        int    cases_run;

        load_model_params();
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "bringup_tb: no +cases=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bringup_tb: can't open %s", path);

        vdd = vdd_fit;
        temp = temp_fit;
        ref_period = REF_PERIOD_PS;
        ref_phase = 0.0;
        watching = 1'b0;
        tear = 1'b0;
        cases_run = 0;

        forever begin
            found = $fscanf(file, " %s %s %d", kind, name, ratio);
            if (found != 3)
                break;
            cases_run++;
            if (kind == "bringup")
                run_case(name, kind, PROGRAM_BRINGUP, ratio, 1'b0);
            else if (kind == "torn")
                run_case(name, kind, PROGRAM_BRINGUP, ratio, 1'b1);
            else if (kind == "relock")
                run_case(name, kind, PROGRAM_RELOCK, ratio, 1'b0);
            else
                $fatal(1, "bringup_tb: unknown case kind %s", kind);
        end
        $fclose(file);
        $display("end %0d cases", cases_run);
        $finish;
    end

endmodule
