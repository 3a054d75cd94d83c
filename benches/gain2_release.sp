gain2_release: lw_gain2 two-step SETTLE_2 release, corner of the second path, injection and frozen noise

* supplies
Vsup vdd 0 {vdd}
Rsa vdd VDDA 10
Rsd vdd VDDD 10
Rsg vdd vdg 10
Vmg vdg VDDG 0
* bias from 100 nA
Ibias VDDA IBIAS 100n
XB VDDA 0 IBIAS VBN VBNC VBP VBPC VG VCM1 VCM2 IBDET lw_bias
VIBD IBDET 0 0

* release cycle: SETTLE_2 opens at t1, SETTLE_2R t2r later, both close again at the end of the period
.param t1=40u t2r=100u tr={t1+t2r} period={tr+30u}
* OUT1 noise: 2.2 uV/rtHz white (samples 0.1 us apart, nrms = 2.2u/sqrt(2*0.1u)), band-limited at 100 kHz
* by a first-order RC; it is gated off 2 us after the last release of each cycle, so that OUT2's frozen
* level can be read alone
* The noise is a seeded table (make stimuli) of unit-rms samples every 0.1 us, because trnoise can't be
* seeded; nrms scales it.
.param nrms=0
anoise %v([nraw]) out1_noise
.model out1_noise filesource (file="$ROOT/build/stimuli/out1_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Vgate ngate 0 pulse(1 0 {tr+2u} 10n 10n {period-tr-2u-20n} {period})
Bgate ngated 0 v=v(nraw)*v(ngate)*{nrms}
Rnf ngated nfilt 1.5915k
Cnf nfilt 0 1n
* OUT1 step: dout1 at 10 us before SETTLE_2R opens in the first cycle
.param dout1=0
Vstep nstep 0 pwl(0 0 {tr-10u} 0 {tr-10u+10n} {dout1})
* input: VCM1 plus noise and step, behind 10 kohm
Ein vin0 0 vol='v(VCM1)+v(nfilt)+v(nstep)'
Vin1 vin vin0 dc 0 ac 0
Rin vin IN 10k

* whole stage, slicer in reset at code 18
XDUT VDDG 0 IN OUT VCM2 VBN VBNC VBP VBPC SET2 SET2R SET1 lw_gain2
XS1 VDDD 0 OUT VCM2 0 0 VDDD 0 0 VDDD 0 D1 lw_slicer

* settle lines: high from the start of each cycle, SETTLE_1 released 17 clocks before SETTLE_2 as lw_cal
* does, SETTLE_2 at t1 and SETTLE_2R at tr
Vset1 SET1 0 pulse({vdd} 0 {t1-21.25u} 2n 2n {period-t1+21.25u-4n} {period})
Vset SET2 0 pulse({vdd} 0 {t1} 2n 2n {period-t1-4n} {period})
Vsetr SET2R 0 pulse({vdd} 0 {tr} 2n 2n {period-tr-4n} {period})

.control
set num_threads=1
* The release's charge is resolved at reltol 1e-6 only: at the configuration's 1e-4 the same release left
* OUT2 anywhere within 10 mV from cycle to cycle. Every reset reloads the configuration's options.
option reltol=1e-6
* gain from OUT1 (the detector times the bbamp's 40) to OUT2, for detector-referred figures
set chain_gain = 400

* corner of the second path: SETTLE_2 open, SETTLE_2R closed
alter vset1 dc=0
alter vset dc=0
op
let ri_bias_nw = abs(@m.xdut.xnet.xmrsink4.msky130_fd_pr__nfet_01v8[id])*v(vdd)*1e9
print ri_bias_nw
alter vin1 acmag=1
ac dec 40 1 10meg
let g = db(v(out))
meas ac gpk max g
let gl = gpk - 3
meas ac flo when g=gl rise=1
let fc_2r_khz = flo/1000
print fc_2r_khz
alter vin1 acmag=0
destroy all

* injection at MR's release, OUT1 quiet and moved by +5 and -5 mV 10 us before it
set k = 1
foreach step 0 5m -5m
  alterparam dout1 = $step
  reset
  option reltol=1e-6
  tran 20n 170u
  meas tran vbefore find v(out) at=139.995u
  meas tran vafter find v(out) at=160u
  let shift = (vafter - vbefore)/$chain_gain*1e6
  if $k = 1
    set inject_quiet = $&shift
  end
  if $k = 2
    set inject_up = $&shift
  end
  if $k = 3
    set inject_down = $&shift
  end
  destroy all
  let next = $k + 1
  set k = $&next
end
alterparam dout1 = 0
let inject_uv = $inject_quiet
let inject_up_uv = $inject_up - $inject_quiet
let inject_down_uv = $inject_down - $inject_quiet
let inject_delta_uv = max(abs(inject_up_uv), abs(inject_down_uv))
print inject_uv inject_up_uv inject_down_uv inject_delta_uv

* frozen noise, released in one step (t2r = 0) and in two steps (t2r = 100 us): eight release cycles in
* one run, each read 25 us after its last release less the same cycle without noise
foreach delay 0 100u
  alterparam t2r = $delay
  let period = 70u + $delay
  set period = $&period
  let tend = 8*$period
  set tend = $&tend
  alterparam nrms = 0
  reset
  option reltol=1e-6
  tran 20n $tend
  set quiet = ( )
  foreach cycle 1 2 3 4 5 6 7 8
    let tread = $cycle*$period - 5u
    meas tran vread find v(out) at=$&tread
    set quiet = ( $quiet $&vread )
  end
  destroy all
  alterparam nrms = 4.919m
  reset
  option reltol=1e-6
  tran 20n $tend
  set total = 0
  set index = 1
  foreach vquiet $quiet
    let tread = $index*$period - 5u
    meas tran vread find v(out) at=$&tread
    let frozen = (vread - $vquiet)/$chain_gain*1e6
    echo release $index t2r $delay frozen $&frozen uV
    let sum = $total + frozen^2
    set total = $&sum
    let next = $index + 1
    set index = $&next
  end
  destroy all
  let rms = sqrt($total/8)
  if $delay = 0
    set frozen_one = $&rms
  else
    set frozen_two = $&rms
  end
end
let frozen_one_uv = $frozen_one
let frozen_two_uv = $frozen_two
let frozen_ratio = frozen_one_uv/frozen_two_uv
print frozen_one_uv frozen_two_uv frozen_ratio
.endc
.end
