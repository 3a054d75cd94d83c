`timescale 1ns/1ps
module lw_clock_gate (
    input  logic clk,
    input  logic enable,   // sampled at each rising edge of clk
    output logic gated     // follows clk high after each rising edge that finds enable high, low otherwise
);
    // The enable is held in a latch that is open while clk is low, so the gated clock is low all through
    // the half period in which the enable may change and never glitches. A gate may take another gate's
    // output as its clock.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;
    always_latch
        if (!clk) enable_latched <= enable;
    assign gated = clk & enable_latched;
`endif
endmodule
