module lw_cal (clk,
    d,
    dout,
    margin);
 input clk;
 input d;
 output dout;
 input [1:0] margin;

 wire _0_;
 wire \run_low[0] ;

 sky130_fd_sc_hd__inv_1 _1_ (.A(d),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtn_1 \run_low[0]$_DFF_NN0_  (.CLK_N(clk),
    .D(_0_),
    .Q(\run_low[0] ),
    .RESET_B(margin[1]));
 sky130_fd_sc_hd__conb_1 tie (.HI(_2_));
 sky130_fd_sc_hd__fill_1 filler ();
 assign dout = \run_low[0] ;
endmodule
