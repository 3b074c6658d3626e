// -----------------------------------------------------------------------------
// tp_seq.sv  Biphasic pulse sequencer with gated sleep clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tp_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic       pd_req,
    input  logic [5:0] code,
    input  logic       range,
    input  logic [7:0] width,
    input  logic [7:0] gap,
    output logic [5:0] d,
    output logic       rng,
    output logic       en,
    output logic       sp1,
    output logic       sp2,
    output logic       sn1,
    output logic       sn2,
    output logic       pd,
    output logic       busy
);

    // -------------------------------------------------------------------------
    // State encoding
    // -------------------------------------------------------------------------
    // The state register is the output vector {sp1, sp2, sn1, sn2, en, pd,
    // busy}, so every output comes straight from a flop and cannot glitch.

    localparam logic [6:0] SLEEP   = 7'b11000_10;
    localparam logic [6:0] WAKE    = 7'b11000_01;
    localparam logic [6:0] SHORT   = 7'b11000_00;
    localparam logic [6:0] ARM1    = 7'b10100_01;
    localparam logic [6:0] BYPASS1 = 7'b10101_01;
    localparam logic [6:0] PHASE1  = 7'b01101_01;
    localparam logic [6:0] TAIL1   = 7'b01100_01;
    localparam logic [6:0] GAP     = 7'b01000_01;
    localparam logic [6:0] ARM2    = 7'b01010_01;
    localparam logic [6:0] BYPASS2 = 7'b01011_01;
    localparam logic [6:0] PHASE2  = 7'b10011_01;
    localparam logic [6:0] TAIL2   = 7'b10010_01;

    localparam logic [7:0] WAKE_LAST = 8'd3;
    localparam logic [6:0] WIDTH_MAX = 7'd100;

    logic [6:0] state;
    logic       acknowledge;
    logic       pending;
    logic [5:0] rest;
    logic       rested;
    logic [7:0] count;
    logic [6:0] width_latched;
    logic [7:0] gap_latched;
    logic [1:0] reset_sync;
    logic       pd_first;
    logic       pd_sync;
    logic       reset_n;
    logic       clock_enable;
    logic       gated_clk;

    assign {sp1, sp2, sn1, sn2, en, pd, busy} = state;
    assign rested = rest[5];

    // -------------------------------------------------------------------------
    // Reset and power-down synchronisers (free-running clock)
    // -------------------------------------------------------------------------
    // The power-down synchroniser resets to "requested", so the sequencer
    // leaves reset through SLEEP and WAKE and the PD release always kicks
    // the reference.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {pd_sync, pd_first} <= 2'b11;
        else          {pd_sync, pd_first} <= {pd_first, pd_req};

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // The clock stops only in the SLEEP code itself, so a stray state with PD
    // set still reaches SHORT, and only once the rest is complete, so the
    // rest counts on through SLEEP.

    assign clock_enable = !(state == SLEEP && pd_sync && rested);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // -------------------------------------------------------------------------
    // Fire acceptance
    // -------------------------------------------------------------------------
    // A fire with a zero width is taken and fires nothing. From SHORT it
    // raises BUSY for exactly one cycle, and in SLEEP or WAKE the BUSY of
    // WAKE covers it, so the handshake always completes. FIRE is also taken
    // on the edge that leaves SLEEP, because BUSY rises there.

    logic       take;
    logic       fires;
    logic [6:0] width_clamped;

    assign fires         = fire && (width != 8'd0);
    assign width_clamped = (width > {1'b0, WIDTH_MAX}) ? WIDTH_MAX : width[6:0];

    always_comb begin
        case (state)
            SLEEP:   take = fire && !pd_sync;
            WAKE:    take = fire && !pending && !acknowledge;
            SHORT:   take = fire && !pd_sync && rested;
            default: take = 1'b0;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            d             <= 6'd0;
            rng           <= 1'b0;
            width_latched <= 7'd0;
            gap_latched   <= 8'd0;
        end else if (take) begin
            d             <= code;
            rng           <= range;
            width_latched <= width_clamped;
            gap_latched   <= gap;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // The width is clamped again where it is used, and every end test is >=
    // on a sum that cannot wrap, so a phase ends by its 100th cycle from any
    // flop state. Codes outside the table go to SHORT.

    logic [6:0] state_next;
    logic [6:0] width_used;
    logic       last_phase_cycle;

    assign width_used       = (width_latched > WIDTH_MAX) ? WIDTH_MAX : width_latched;
    assign last_phase_cycle = ({1'b0, count} + 9'd1 >= {2'b00, width_used});

    always_comb begin
        state_next = state;
        case (state)
            SLEEP:   if (!pd_sync) state_next = WAKE;
            WAKE:    if (acknowledge) state_next = SHORT;
                     else if (count >= WAKE_LAST && !(pending || (take && fires)))
                         state_next = SHORT;
                     else if (count >= WAKE_LAST && rested)
                         state_next = ARM1;
            SHORT:   if (pd_sync) state_next = SLEEP;
                     else if (take) state_next = fires ? ARM1 : WAKE;
            ARM1:    state_next = BYPASS1;
            BYPASS1: state_next = PHASE1;
            PHASE1:  if (last_phase_cycle) state_next = TAIL1;
            TAIL1:   state_next = GAP;
            GAP:     if (count >= gap_latched) state_next = ARM2;
            ARM2:    state_next = BYPASS2;
            BYPASS2: state_next = PHASE2;
            PHASE2:  if (last_phase_cycle) state_next = TAIL2;
            TAIL2:   state_next = SHORT;
            default: state_next = SHORT;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= SLEEP;
            acknowledge <= 1'b0;
            pending     <= 1'b0;
            rest        <= 6'd32;
            count       <= 8'd0;
        end else begin
            state <= state_next;

            // saturates, so every end test is met in the end
            if (state_next != state)
                count <= 8'd0;
            else if (count != 8'hff)
                count <= count + 8'd1;

            // Every state from TAIL2 to the next ARM1 is shorted, so counting
            // every cycle counts the shorted ones. TAIL2 loads 1 because the
            // next cycle is the first of the rest.
            if (state == TAIL2)
                rest <= 6'd1;
            else if (!rested)
                rest <= rest + 6'd1;

            // A zero-width fire taken in SHORT holds BUSY for one cycle in
            // the WAKE encoding, marked by acknowledge.
            acknowledge <= (state == SHORT) && take && !fires && !pd_sync;

            if (state_next == ARM1)
                pending <= 1'b0;
            else if (take && fires)
                pending <= 1'b1;
        end
    end

endmodule
