`timescale 1ns/1ps
// d_cosim connects the inputs, then the outputs, in this port order, and spice/leanwake.spice must
// list its bridge nodes in the same order. Lines whose reset level is high leave inverted, because
// d_cosim drives every output at 0 before the logic has run.
module lw_cal_cosim (
    input  wire clk, input wire rst_n, input wire speed,
    input  wire m5, input wire m4, input wire m3, input wire m2, input wire m1, input wire m0,
    input  wire d,
    output wire t5_n, output wire t4_n, output wire t3_n, output wire t2_n, output wire t1_n, output wire t0_n,
    output wire settle_det_n, output wire settle_1_n, output wire settle_2_n, output wire settle_2r_n,
    output wire speed_f_n,
    output wire ready, output wire cal_fail, output wire overload,
    output wire n5, output wire n4, output wire n3, output wire n2, output wire n1, output wire n0,
    output wire dout
);
    logic [5:0] trim;
    logic settle_det, settle_1, settle_2, settle_2r, speed_f;

    lw_cal u_cal (
        .clk(clk), .rst_n(rst_n), .speed(speed), .margin({m5, m4, m3, m2, m1, m0}), .d(d),
        .trim(trim), .settle_det(settle_det), .settle_1(settle_1), .settle_2(settle_2),
        .settle_2r(settle_2r), .speed_f(speed_f), .ready(ready), .cal_fail(cal_fail), .overload(overload),
        .null_code({n5, n4, n3, n2, n1, n0}), .dout(dout)
    );

    // inverted back by the dac_bridges
    assign {t5_n, t4_n, t3_n, t2_n, t1_n, t0_n} = ~trim;
    assign {settle_det_n, settle_1_n, settle_2_n, settle_2r_n, speed_f_n} =
        ~{settle_det, settle_1, settle_2, settle_2r, speed_f};
endmodule
