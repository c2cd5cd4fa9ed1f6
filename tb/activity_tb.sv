// Replays the top bench's pin sequence on the synthesised sequencer for its switching activity.
`timescale 1ns / 1ps

module activity_tb;

    localparam real CLOCK_NS = 1.0e3 / 6.144;
    localparam real LOAD_NS  = 16 * CLOCK_NS;
    localparam real BIAS_OK_NS = 4000.0;  // bias_ok about 3 us after EN, as at tt

    logic        clk = 1'b1, rst_n = 1'b0, en = 1'b0, load = 1'b0, bias_ok = 1'b0;
    logic [11:0] code = 12'd0;
    logic [16:0] cell_on, cell_cal, cell_div, cell_trk;
    logic [7:0]  lsb_on;
    logic        pd_n, fast, preset, wide, ready;

    caldac_seq dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // LOAD PULSES
    initial begin
        #(LOAD_NS - CLOCK_NS / 2);
        forever begin
            load = 1'b1;
            #(CLOCK_NS) load = 1'b0;
            #(LOAD_NS - CLOCK_NS);
        end
    end

    initial begin
        $dumpfile("build/logic/activity.vcd");
        $dumpvars(0, dut);
        #300  rst_n = 1'b1;
        #700  en = 1'b1;
        #(BIAS_OK_NS - 1000) bias_ok = 1'b1;
    end

    // CODE SCHEDULE
    initial begin
        #(17.5 * LOAD_NS) code = 12'd4095;
        #(2 * LOAD_NS)    code = 12'd2047;
        #(2 * LOAD_NS)    code = 12'd2048;
        #(2 * LOAD_NS)    code = 12'd0;
        #(2.5 * LOAD_NS)  $finish;
    end

endmodule
