`timescale 1ns/1ps
module lw_clock_gate (
    input  logic clk,      // the system clock, active on its falling edge
    input  logic enable,   // sampled at each falling edge of clk
    output logic gated     // rises at each falling edge of clk that finds enable high, low otherwise
);
    // The enable is held in a latch that is open while clk is high and closed while it is low, so the
    // gated clock is low all through the half period in which the enable may change and never glitches.
`ifdef SYNTHESIS
    wire clk_inverted = ~clk;
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_inverted), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;
    always_latch
        if (clk) enable_latched <= enable;
    assign gated = ~clk & enable_latched;
`endif
endmodule
