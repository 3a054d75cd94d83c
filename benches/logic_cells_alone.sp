leanwake logic_cells_alone: lw_cal as kit cells on its own, 20 us of start-up, for its cost and supply current
* build/cells comes from make logic-cells (flow/cells_spice.py on the routed netlist)
.include $ROOT/build/cells/lw_cal_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vddc={vdd}

* The supply ramps from 0 V over 1 us, so the operating point is the unpowered block. From a powered
* one, gmin stepping had not converged after 2 minutes.
vdd_src vpwr 0 pwl(0 0 1u {vdd})
* 800 kHz clock, RST_N released at 5 us, the decision toggling once in eight clocks, MARGIN 12, SPEED high
vclk clk 0 pulse(0 {vdd} 0.3125u 2n 2n 0.623u 1.25u)
vrst rst_n 0 pwl(0 0 5u 0 5.002u {vdd})
vd d 0 pulse(0 {vdd} 0.7u 2n 2n 4.998u 10u)
vspd speed 0 {vdd}
vm5 margin_5_ 0 0
vm4 margin_4_ 0 0
vm3 margin_3_ 0 {vdd}
vm2 margin_2_ 0 {vdd}
vm1 margin_1_ 0 0
vm0 margin_0_ 0 0
xcal vpwr 0 cal_fail clk d dout overload ready rst_n settle_1 settle_2 settle_det speed speed_f
+ margin_5_ margin_4_ margin_3_ margin_2_ margin_1_ margin_0_ null_code_5_ null_code_4_ null_code_3_ null_code_2_
+ null_code_1_ null_code_0_ trim_5_ trim_4_ trim_3_ trim_2_ trim_1_ trim_0_ lw_cal_cells

.save v(settle_det) i(vdd_src)
.control
set num_threads=1
tran 0.5u 20u
* the supply over the last 10 us, every register clocked (WAIT_BIAS)
meas tran ilogic avg i(vdd_src) from=10u to=20u
let logic_uw = -vddc * ilogic * 1e6
let slice_us = 20
print logic_uw slice_us
rusage all
.endc
.end
