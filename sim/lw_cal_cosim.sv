// lw_cal_cosim: lw_cal with one scalar port per bridge line, for ngspice's d_cosim (Icarus).
// d_cosim connects the top module's inputs, then its outputs, in the order declared here;
// spice/leanwake.spice lists its bridge nodes in the same order. Simulation glue only: the
// product logic is rtl/lw_cal.sv.
`timescale 1ns/1ps
module lw_cal_cosim (
    input  wire clk, input wire rst_n, input wire speed,
    input  wire m5, input wire m4, input wire m3, input wire m2, input wire m1, input wire m0,
    input  wire d,
    output wire t5, output wire t4, output wire t3, output wire t2, output wire t1, output wire t0,
    output wire settle_det, output wire settle_1, output wire settle_2, output wire speed_f,
    output wire ready, output wire cal_fail, output wire overload,
    output wire n5, output wire n4, output wire n3, output wire n2, output wire n1, output wire n0,
    output wire dout
);
    lw_cal u_cal (
        .clk(clk), .rst_n(rst_n), .speed(speed), .margin({m5, m4, m3, m2, m1, m0}), .d(d),
        .trim({t5, t4, t3, t2, t1, t0}), .settle_det(settle_det), .settle_1(settle_1), .settle_2(settle_2),
        .speed_f(speed_f), .ready(ready), .cal_fail(cal_fail), .overload(overload),
        .null_code({n5, n4, n3, n2, n1, n0}), .dout(dout)
    );
endmodule
