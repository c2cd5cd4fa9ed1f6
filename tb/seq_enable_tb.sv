// Checks power-down and re-enable of the sequencer with CLK running and stopped.
`timescale 1ns / 1ps

// The synthesised netlist keeps the gated clock under its hierarchical name.
`ifdef GATES
`define GATED_CLOCK dut.\clock_gate.gclk
`else
`define GATED_CLOCK dut.gclk
`endif

module seq_enable_tb;

    localparam real CLOCK_NS     = 1.0e3 / 6.144;
    localparam real BIAS_FALL_NS = 600.0;   // over three clocks, so the old bias_ok is still high well into START
    localparam real BIAS_RISE_NS = 3000.0;
    localparam real READY_NS     = 30000.0; // START, PRESET and BURST with margin

    typedef enum logic [2:0] {OFF, START, PRESET, BURST, ROTATE} state_t;

    logic        clk = 1'b0, load = 1'b0, bias_ok = 1'b0;
    logic        rst_n, en;  // X until 1 ns, so the clear is an edge
    logic [11:0] code = 12'd0;
    logic [16:0] cell_on, cell_cal, cell_div, cell_trk;
    logic [7:0]  lsb_on;
    logic        pd_n, fast, preset, wide, ready;

    int          failures = 0;
    logic        clock_running = 1'b1;
    realtime     clock_rose, pd_n_rose, bias_ok_fell, bias_ok_rose;

    caldac_seq dut (.*);

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // CLOCK
    initial forever begin
        #(CLOCK_NS / 2);
        if (clock_running)
            clk = ~clk;
    end

    always @(posedge clk) clock_rose = $realtime;

    // BIAS
    // bias_ok falls a while after pd_n falls, even if pd_n has risen again, and
    // rises once pd_n has stayed high for BIAS_RISE_NS, as the analog bias does.
    always @(negedge pd_n) bias_ok <= #(BIAS_FALL_NS) 1'b0;
    always @(posedge pd_n) pd_n_rose = $realtime;

    always #5
        if (pd_n === 1'b1 && $realtime - pd_n_rose >= BIAS_RISE_NS)
            bias_ok = 1'b1;

    always @(negedge bias_ok) bias_ok_fell = $realtime;
    always @(posedge bias_ok) bias_ok_rose = $realtime;

    // MONITORS
    // START may end only on a bias_ok that fell and rose again after this enable.
    always @(dut.state)
        if (dut.state == PRESET && !(bias_ok_rose > pd_n_rose && bias_ok_fell < bias_ok_rose))
            fail("START ended on a bias_ok that did not fall and rise again since pd_n rose");

    // The gated clock rises only with CLK, and never while EN is low.
    always @(posedge `GATED_CLOCK ) begin
        if (!en)
            fail("gated clock rose while EN was low");
        if ($realtime != clock_rose)
            fail("gated clock rose without a CLK edge");
    end

    // The first rising CLK edge after EN rises takes OFF to START.
    logic start_due = 1'b0;

    always @(posedge en) start_due = 1'b1;

    always @(posedge clk)
        if (start_due) begin
            start_due = 1'b0;
            #0.1;
            if (dut.state != START || pd_n !== 1'b1 || fast !== 1'b1)
                fail("first edge after EN rose did not reach START");
        end

    // CHECKS
    task automatic expect_off(input string where);
        if (pd_n !== 1'b0)                 fail({where, ": pd_n not low"});
        if (ready !== 1'b0)                fail({where, ": READY not low"});
        if (fast !== 1'b0)                 fail({where, ": fast not low"});
        if (preset !== 1'b0)               fail({where, ": preset not low"});
        if (wide !== 1'b0)                 fail({where, ": wide not low"});
        if (cell_trk !== '1)               fail({where, ": a trk not high"});
        if (cell_on !== '0 || cell_cal !== '0 || cell_div !== '0 || lsb_on !== '0)
            fail({where, ": a cell control not low"});
        if (dut.bias_ok_sync !== 2'b00)    fail({where, ": bias_ok synchroniser not cleared"});
        if (dut.state != OFF)              fail({where, ": state not OFF"});
    endtask

    task automatic wait_ready(input string where);
        realtime start = $realtime;
        while (ready !== 1'b1 && $realtime - start < READY_NS)
            @(posedge clk);
        if (ready !== 1'b1)
            fail({where, ": READY did not rise"});
        repeat (20) @(posedge clk);
    endtask

    // EN changes just after a rising edge, as from a flip-flop on CLK.
    task automatic set_en(input logic value);
        @(posedge clk);
        #2 en = value;
    endtask

    task automatic stop_clock(input logic level);
        wait (clk === !level);
        wait (clk === level);
        #1 clock_running = 1'b0;
    endtask

    task automatic drop_en(input string where);
        en = 1'b0;
        #0.5 expect_off({where, ", at once"});
        #(3 * CLOCK_NS) expect_off({where, ", three clocks later"});
    endtask

    // SEQUENCE
    initial begin
        #1 begin
            rst_n = 1'b0;
            en    = 1'b0;
        end
        #299 rst_n = 1'b1;
        #700 set_en(1'b1);
        wait_ready("first enable");

        // EN low with CLK running, one clock OFF
        set_en(1'b0);
        #0.5 expect_off("EN low after a rising edge, CLK running");
        set_en(1'b1);
        #1 if (pd_n !== 1'b0) fail("pd_n rose with EN");
        @(posedge clk) #5;
        if (bias_ok !== 1'b1)
            fail("bias_ok from the last enable not high at START, so the case is not exercised");
        wait_ready("after a one-clock OFF");

        // EN low in the low phase of a running CLK, long OFF
        @(negedge clk);
        #(CLOCK_NS / 4) drop_en("EN low in the low phase, CLK running");
        #5000 set_en(1'b1);
        wait_ready("after a long OFF");

        // CLK stopped low
        stop_clock(1'b0);
        #100 drop_en("CLK stopped low");
        #2000 expect_off("CLK stopped low, 2 us later");
        #10 en = 1'b1;  // rises with CLK stopped low
        #100 if (pd_n !== 1'b0) fail("pd_n rose without a clock edge");
        clock_running = 1'b1;
        wait_ready("after an OFF with CLK stopped low");

        // CLK stopped high
        stop_clock(1'b1);
        #20 drop_en("CLK stopped high");
        #2000 expect_off("CLK stopped high, 2 us later");
        #10 en = 1'b1;  // rises with CLK stopped high
        #100 if (pd_n !== 1'b0) fail("pd_n rose without a clock edge");
        clock_running = 1'b1;
        wait_ready("after an OFF with CLK stopped high");

        // RST_N keeps its role
        #3 rst_n = 1'b0;
        #0.5 expect_off("RST_N low");
        $display("finished at %0.1f ns", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #400000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
