// Port shell of the sequencer for co-simulation in ngspice.
`timescale 1ns / 1ps

// ngspice's Icarus bridge passes at most 32 bits a port, so the outputs are
// split into ports of 32 bits or fewer, listed in this order in the deck.
module caldac_seq_cosim (
    input  wire [16:0] din,       // {clk, rst_n, en, load, bias_ok, code[11:0]}
    output wire [16:0] cell_on,
    output wire [16:0] cell_cal,
    output wire [1:0]  cell_div,  // cells 16 and 15
    output wire [16:0] cell_trk,
    output wire [12:0] control    // {lsb_on[7:0], pd_n, fast, preset, wide, ready}
);

    logic [16:0] div_all;
    logic [7:0]  lsb_on;
    logic        pd_n, fast, preset, wide, ready;

    caldac_seq sequencer (
        .clk      (din[16]),
        .rst_n    (din[15]),
        .en       (din[14]),
        .load     (din[13]),
        .bias_ok  (din[12]),
        .code     (din[11:0]),
        .cell_on  (cell_on),
        .cell_cal (cell_cal),
        .cell_div (div_all),
        .cell_trk (cell_trk),
        .lsb_on   (lsb_on),
        .pd_n     (pd_n),
        .fast     (fast),
        .preset   (preset),
        .wide     (wide),
        .ready    (ready)
    );

    assign cell_div = div_all[16:15];
    assign control  = {lsb_on, pd_n, fast, preset, wide, ready};

endmodule
