// -----------------------------------------------------------------------------
// dlclkp_model.sv  Simulation model of the kit clock-gate cell
// -----------------------------------------------------------------------------
// Simulation only. Synthesis maps the instance onto the kit cell itself.

`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic gate_latched;

    always_latch
        if (!CLK) gate_latched = GATE;

    assign GCLK = CLK && gate_latched;

endmodule
