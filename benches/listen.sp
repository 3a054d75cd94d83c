leanwake listen: supply power while listening in fast mode after calibration
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
vrf rf_emf 0 0

.save v(ready) i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.5u 1000u
* average over 900 to 1000 us
* d_cosim draws no supply current, so the logic's share is missing from these figures.
meas tran ready_low min v(ready) from=900u to=1000u
meas tran ia avg i(vdda_src) from=900u to=1000u
meas tran id avg i(vddd_src) from=900u to=1000u
if ready_low > 0.5*vddc
  let power_uw = -vddc * (ia + id) * 1e6
  let analog_uw = -vddc * ia * 1e6
  let digital_uw = -vddc * id * 1e6
  print power_uw analog_uw digital_uw
else
  echo "READY fell within the listening window: no power figure"
end
.endc
.end
