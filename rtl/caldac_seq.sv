// Calibration sequencer of caldac: wake-up burst, reversing rotation and cell role map.
module caldac_seq #(
    parameter int CELLS         = 17,
    parameter int SPARE         = 16,
    parameter int FEEDER        = 15,
    parameter int PRESET_CLOCKS = 20,
    parameter int BURST_SLOT    = 6,
    parameter int ROTATE_SLOT   = 8,
    // Every rotation phase uses the wide loop. Switching the OTA to its narrow
    // mode two clocks before the hold left a 0.14% step in the trim that two
    // clocks at 0.5 MHz cannot settle.
    parameter int WIDE_PHASES   = 8,
    parameter logic [14:0] LFSR_SEED = 15'h5A3C  // bit 14 set, so the first pass runs backwards
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic              load,
    input  logic [11:0]       code,
    input  logic              bias_ok,     // from the analog bias, asynchronous
    output logic [CELLS-1:0]  cell_on,
    output logic [CELLS-1:0]  cell_cal,
    output logic [CELLS-1:0]  cell_div,
    output logic [CELLS-1:0]  cell_trk,
    output logic [7:0]        lsb_on,
    output logic              pd_n,
    output logic              fast,
    output logic              preset,
    output logic              wide,
    output logic              ready
);

    typedef enum logic [2:0] {
        OFF, START, PRESET, BURST, ROTATE
    } state_t;

    localparam logic [4:0] NO_CELL = 5'd31;

    // SEQUENCE STATE
    state_t      state, state_next;
    logic [4:0]  phase, phase_next;
    logic [4:0]  slot, slot_next;
    logic        backward, backward_next;
    logic [14:0] lfsr, lfsr_next;
    logic [11:0] code_held, code_next;

    // ASYNCHRONOUS CLEAR
    // EN low clears every flop at once, so pd_n falls and READY clears with CLK
    // stopped. The release needs no synchroniser because EN is synchronous to CLK,
    // and the next rising edge takes OFF to START.
    logic clear_n;

    assign clear_n = rst_n && en;

    // ROOT CLOCK GATE
    // Its latch is left off the clear, so gclk changes only with CLK.
    logic gclk;

    caldac_clock_gate clock_gate (
        .clk    (clk),
        .enable (en || state != OFF),
        .gclk   (gclk)
    );

    // BIAS_OK SYNCHRONISER
    logic [1:0] bias_ok_sync;

    always_ff @(posedge gclk or negedge clear_n)
        if (!clear_n) bias_ok_sync <= '0;
        else          bias_ok_sync <= {bias_ok_sync[0], bias_ok};

    function automatic logic [14:0] lfsr_step(input logic [14:0] value);
        return {value[13:0], value[14] ^ value[13]};  // x^15 + x^14 + 1
    endfunction

    always_comb begin
        state_next    = state;
        phase_next    = phase;
        slot_next     = slot;
        backward_next = backward;
        lfsr_next     = lfsr;
        code_next     = load ? code : code_held;

        case (state)
            OFF: begin
                state_next = START;
                lfsr_next  = LFSR_SEED;
            end

            // After a short OFF bias_ok can still be high from the last enable, so
            // START ends only once bias_ok has read low and then high again. The
            // first phase skips the cleared synchroniser, and phase 1 waits for low.
            START:
                if (phase == 0)
                    phase_next = 5'd1;
                else if (phase == 1) begin
                    if (!bias_ok_sync[1])
                        phase_next = 5'd2;
                end else if (bias_ok_sync[1]) begin
                    state_next = PRESET;
                    phase_next = '0;
                end

            PRESET:
                if (phase == PRESET_CLOCKS - 1) begin
                    state_next = BURST;
                    phase_next = '0;
                    slot_next  = '0;
                end else
                    phase_next = phase + 5'd1;

            BURST:
                if (phase == BURST_SLOT - 1) begin
                    phase_next = '0;
                    if (slot == CELLS - 1) begin
                        state_next    = ROTATE;
                        backward_next = lfsr[14];
                        slot_next     = lfsr[14] ? 5'(CELLS - 1) : 5'd0;
                        lfsr_next     = lfsr_step(lfsr);
                    end else
                        slot_next = slot + 5'd1;
                end else
                    phase_next = phase + 5'd1;

            ROTATE:
                if (phase == ROTATE_SLOT - 1) begin
                    phase_next = '0;
                    if (backward ? slot == 0 : slot == CELLS - 1) begin
                        backward_next = lfsr[14];
                        slot_next     = lfsr[14] ? 5'(CELLS - 1) : 5'd0;
                        lfsr_next     = lfsr_step(lfsr);
                    end else
                        slot_next = backward ? slot - 5'd1 : slot + 5'd1;
                end else
                    phase_next = phase + 5'd1;

            default:
                state_next = OFF;
        endcase
    end

    always_ff @(posedge gclk or negedge clear_n)
        if (!clear_n) begin
            state     <= OFF;
            phase     <= '0;
            slot      <= '0;
            backward  <= 1'b0;
            lfsr      <= LFSR_SEED;
            code_held <= '0;
        end else begin
            state     <= state_next;
            phase     <= phase_next;
            slot      <= slot_next;
            backward  <= backward_next;
            lfsr      <= lfsr_next;
            code_held <= code_next;
        end

    // OUTPUT DECODE
    // Outputs are decoded from the next state and registered, so every analog
    // control changes on a clock edge or takes its OFF value with the clear,
    // without glitches. Every trk is high in OFF, so each hold node sits on CALG,
    // which the OTA ties to AVDD in power-down, and no held gate floats.
    logic [14:0]      msb_next;
    logic [7:0]       lsb_next;
    logic [11:0]      code_applied, applied_next;
    logic             in_slot, tracking;
    logic [4:0]       last_phase;
    logic [4:0]       cal_cell;
    logic [CELLS-1:0] on_d, cal_d, div_d, trk_d;
    logic             pd_n_d, fast_d, preset_d, wide_d, ready_d;

    // The spare plays the role of the cell in calibration, and no role otherwise.
    function automatic int role_of(input int n, input logic [4:0] calibrating);
        if (n != SPARE)
            return n;
        return calibrating < SPARE ? int'(calibrating) : -1;
    endfunction

    // A code change in the middle of a slot kicks CAL, VCMC and VTRIM0 while the loop tracks and
    // can leave the cell's trim 0.5% off until its next refresh. In BURST and ROTATE a new code
    // therefore reaches the cells only at a slot boundary, ahead of the measure clock.
    assign in_slot      = state_next == BURST || state_next == ROTATE;
    assign applied_next = in_slot && phase_next != 0 ? code_applied : code_next;

    caldac_thermo thermo (
        .code   (applied_next),
        .msb_on (msb_next),
        .lsb_on (lsb_next)
    );

    always_comb begin
        last_phase = state_next == BURST ? 5'(BURST_SLOT - 1) : 5'(ROTATE_SLOT - 1);
        tracking   = in_slot && phase_next != 0 && phase_next != last_phase;

        if (in_slot)
            cal_cell = slot_next;
        else if (state_next == START || state_next == PRESET)
            cal_cell = 5'(SPARE);  // spare balances IREF until the burst
        else
            cal_cell = NO_CELL;

        pd_n_d   = state_next != OFF;
        fast_d   = state_next == START || state_next == PRESET || state_next == BURST;
        ready_d  = state_next == ROTATE;
        preset_d = state_next == START || state_next == PRESET || (in_slot && !tracking);
        wide_d   = !(state_next == ROTATE && phase_next >= WIDE_PHASES);

        on_d  = '0;
        cal_d = '0;
        div_d = '0;
        trk_d = '0;

        if (state_next != OFF) begin
            for (int n = 0; n < CELLS; n++) begin
                if (cal_cell == 5'(n))
                    cal_d[n] = 1'b1;
                else if (role_of(n, cal_cell) == FEEDER)
                    div_d[n] = 1'b1;
                else if (role_of(n, cal_cell) >= 0)
                    on_d[n] = msb_next[role_of(n, cal_cell)];
            end

            if (state_next == START || state_next == PRESET)
                trk_d = '1;
            else if (tracking)
                trk_d[slot_next] = 1'b1;
        end else
            trk_d = '1;
    end

    always_ff @(posedge gclk or negedge clear_n)
        if (!clear_n) begin
            code_applied <= '0;
            cell_on  <= '0;
            cell_cal <= '0;
            cell_div <= '0;
            cell_trk <= '1;
            lsb_on   <= '0;
            pd_n     <= 1'b0;
            fast     <= 1'b0;
            preset   <= 1'b0;
            wide     <= 1'b0;
            ready    <= 1'b0;
        end else begin
            code_applied <= applied_next;
            cell_on  <= on_d;
            cell_cal <= cal_d;
            cell_div <= div_d;
            cell_trk <= trk_d;
            lsb_on   <= pd_n_d ? lsb_next : 8'd0;
            pd_n     <= pd_n_d;
            fast     <= fast_d;
            preset   <= preset_d;
            wide     <= wide_d;
            ready    <= ready_d;
        end

endmodule

// Latch-based root clock gate, transparent while the clock is low.
module caldac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;

endmodule
