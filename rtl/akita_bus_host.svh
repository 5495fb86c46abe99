// included inside a testbench module, which declares the bus signals and BUS_HALF_PS, half a bus_clk
// period in ps; the delays need a time precision of 1 ps or finer

// byte offsets, as akita_regs decodes them
localparam logic [5:0] CTRL = 6'h00;
localparam logic [5:0] RATIO = 6'h04;
localparam logic [5:0] BAND = 6'h08;
localparam logic [5:0] INTEGRATOR = 6'h0c;
localparam logic [5:0] GAINS = 6'h10;
localparam logic [5:0] STATUS = 6'h14;
localparam logic [5:0] CODES = 6'h18;
localparam logic [5:0] TRIM = 6'h1c;
localparam logic [5:0] GAINS_USED = 6'h20;
localparam logic [5:0] ID = 6'h24;

// bus_clk made by the transfer itself, idle low between transfers

// setup phase, then half of the access phase: prdata and pslverr are valid on return
task automatic bus_begin(input logic write, input logic [5:0] address, input logic [31:0] data);
    paddr = address;
    pwdata = data;
    pwrite = write;
    psel = 1'b1;
    #(BUS_HALF_PS * 1ps) bus_clk = 1'b1;
    #(BUS_HALF_PS * 1ps) bus_clk = 1'b0;
    penable = 1'b1;
    #(BUS_HALF_PS * 1ps);
endtask

task automatic bus_end();
    bus_clk = 1'b1;
    #(BUS_HALF_PS * 1ps) bus_clk = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
endtask

task automatic bus_access(input logic write, input logic [5:0] address, input logic [31:0] data,
                          output logic [31:0] read_data, output logic error);
    bus_begin(write, address, data);
    read_data = prdata;
    error = pslverr;
    bus_end();
endtask

task automatic bus_write(input logic [5:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    logic        error;

    bus_access(1'b1, address, data, ignored, error);
    if (error !== 1'b0)
        $fatal(1, "%m: register 0x%02h refused 0x%08h", address, data);
endtask

// bus_clk free-running, made by the includer: setup at a falling edge, access at the next, read a
// quarter period before the rising edge that completes the transfer
task automatic bus_transfer(input logic write, input logic [5:0] address, input logic [31:0] data,
                            output logic [31:0] read_data, output logic error);
    @(negedge bus_clk);
    paddr = address;
    pwdata = data;
    pwrite = write;
    psel = 1'b1;
    penable = 1'b0;
    @(negedge bus_clk);
    penable = 1'b1;
    #(BUS_HALF_PS / 2.0 * 1ps);
    read_data = prdata;
    error = pslverr;
    // released just after the edge, to stay out of its race with the register block
    @(posedge bus_clk);
    #1ps;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
endtask
