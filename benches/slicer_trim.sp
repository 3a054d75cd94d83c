slicer_trim: lw_slicer threshold against the trim code, supply current, decision time and kickback
* The threshold of a code is the IN - REF at which D turns to 1, found by bisection: each step runs
* five clock cycles from the operating point with IN held at one level and reads the fifth decision.
* Sources: supplies through 10 ohm; CLK 800 kHz with 2 ns edges through 50 ohm; REF about 0.9 V
* from a high-impedance bias node (1 Mohm, 2 pF kit MIM, as VCM2); IN from a Thevenin model of
* lw_gain2's output (500 kohm, 150 fF kit MIM); D loaded by a kit-transistor inverter (the logic input).
* TRIM pins from DC levels (0 / vdd).

VDD vdds 0 {vdd}
RDD vdds vddd 10
VCK ckx 0 pulse(0 {vdd} 0.5u 2n 2n 623n 1250n)
RCK ckx clk 50

* REF: VCM2-like node
VREF refx 0 0.9
RREFS refx ref 1meg
XCREFS ref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* IN: lw_gain2 output-like node; VSTEP adds a step or a square wave to the DC level
VIN inx 0 0.9
VSTEP iny inx pwl(0 0 1u 0)
RINS iny in 500k
XCINS in 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1 m=1

VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vddd 0 in ref clk trim5 trim4 trim3 trim2 trim1 trim0 d lw_slicer

* next stage: the logic's input inverter
XLN dl d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XLP dl d vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
CLW d 0 2f

.save v(d) v(clk) v(in) v(ref) i(vdd)

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv / 2
let vrefv = @vref[dc]
set nbad = 0

* ---- one threshold by bisection; uses $code, leaves the result in $thr (V)
* (written out inline in the loop below: ngspice has no procedures)

foreach code 0 63 7 8 15 16 17 18 19 31 32 47 48
  * trim pins from the code's bits
  let cc = $code
  let k = 0
  while k < 6
    let bit = floor(cc / 2^k) - 2 * floor(cc / 2^(k+1))
    let lvl = bit * vddv
    set kk = "$&k"
    alter vt$kk dc = $&lvl
    let k = k + 1
  end
  * bracket: full span for the end codes, else a window around the straight line through them
  if $code = 0
    let lo = -0.10
    let hi = 0.16
    let nit = 13
  else
    if $code = 63
      let lo = -0.10
      let hi = 0.20
      let nit = 13
    else
      let pred = $thr0 + ($thr63 - $thr0) * cc / 63
      let lo = pred - 0.02
      let hi = pred + 0.02
      let nit = 11
    end
  end
  let lo0 = lo
  let hi0 = hi
  let it = 0
  while it < nit
    let mid = (lo + hi) / 2
    let vin = vrefv + mid
    alter vin dc = $&vin
    tran 5n 5.9u
    let dval = -1
    meas tran dval find v(d) at=5.85u
    set dvs = "$&dval"
    setplot const
    destroy all
    let dval = $dvs
    if dval < -0.5
      echo "slicer_trim: decision not read at code $code"
      set nbad = 1
    end
    if dval > vddv / 2
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let thrv = (lo + hi) / 2
  if (thrv - lo0) < 0.5m
    echo "slicer_trim: threshold of code $code at the low end of its bracket"
    set nbad = 1
  end
  if (hi0 - thrv) < 0.5m
    echo "slicer_trim: threshold of code $code at the high end of its bracket"
    set nbad = 1
  end
  set thr$code = "$&thrv"
  echo "threshold code $code : $&thrv V"
end

* ---- figures from the thresholds
let t0 = $thr0
let t7 = $thr7
let t8 = $thr8
let t15 = $thr15
let t16 = $thr16
let t17 = $thr17
let t18 = $thr18
let t19 = $thr19
let t31 = $thr31
let t32 = $thr32
let t47 = $thr47
let t48 = $thr48
let t63 = $thr63
let lsb = (t48 - t16) / 32
let s1 = abs((t8 - t7) / lsb - 1)
let s2 = abs((t16 - t15) / lsb - 1)
let s3 = abs((t17 - t16) / lsb - 1)
let s4 = abs((t18 - t17) / lsb - 1)
let s5 = abs((t19 - t18) / lsb - 1)
let s6 = abs((t32 - t31) / lsb - 1)
let s7 = abs((t48 - t47) / lsb - 1)
let dnl = s1
if s2 > dnl
  let dnl = s2
end
if s3 > dnl
  let dnl = s3
end
if s4 > dnl
  let dnl = s4
end
if s5 > dnl
  let dnl = s5
end
if s6 > dnl
  let dnl = s6
end
if s7 > dnl
  let dnl = s7
end
* monotonic over the measured codes
if (t7 <= t0) | (t8 <= t7) | (t15 <= t8) | (t16 <= t15) | (t17 <= t16) | (t18 <= t17) | (t19 <= t18) | (t31 <= t19) | (t32 <= t31) | (t47 <= t32) | (t48 <= t47) | (t63 <= t48)
  echo "slicer_trim: threshold not monotonic in the code"
  set nbad = 1
end
* zero code: interpolated between the measured codes that straddle zero
let zc = -1
if (t0 <= 0) & (t7 > 0)
  let zc = 0 + 7 * (0 - t0) / (t7 - t0)
end
if (t7 <= 0) & (t8 > 0)
  let zc = 7 + (0 - t7) / (t8 - t7)
end
if (t8 <= 0) & (t15 > 0)
  let zc = 8 + 7 * (0 - t8) / (t15 - t8)
end
if (t15 <= 0) & (t16 > 0)
  let zc = 15 + (0 - t15) / (t16 - t15)
end
if (t16 <= 0) & (t17 > 0)
  let zc = 16 + (0 - t16) / (t17 - t16)
end
if (t17 <= 0) & (t18 > 0)
  let zc = 17 + (0 - t17) / (t18 - t17)
end
if (t18 <= 0) & (t19 > 0)
  let zc = 18 + (0 - t18) / (t19 - t18)
end
if (t19 <= 0) & (t31 > 0)
  let zc = 19 + 12 * (0 - t19) / (t31 - t19)
end
if (t31 <= 0) & (t32 > 0)
  let zc = 31 + (0 - t31) / (t32 - t31)
end
if zc < 0
  echo "slicer_trim: zero threshold outside codes 0..32"
  set nbad = 1
end

* ---- decision time: code 18, IN from 1 mV below to 1 mV above its threshold just after the
* fourth decision (4.25 us); the fifth decision (5.5 us) is timed from the CLK pin to D
let k = 0
while k < 6
  let bit = floor(18 / 2^k) - 2 * floor(18 / 2^(k+1))
  let lvl = bit * vddv
  set kk = "$&k"
  alter vt$kk dc = $&lvl
  let k = k + 1
end
let vin = vrefv + t18 - 1m
alter vin dc = $&vin
alter @vstep[pwl] = [ 0 0 4.27u 0 4.272u 2m ]
tran 5n 5.9u
let tdec = -1
meas tran tdec trig v(clk) val=$&half rise=5 targ v(d) val=$&half rise=1
let dpre = -1
meas tran dpre find v(d) at=5.45u
set s1 = "$&tdec"
set s2 = "$&dpre"
setplot const
destroy all
let tdec = $s1
let dpre = $s2
if (tdec <= 0) | (dpre < -0.5) | (dpre > vddv / 2)
  echo "slicer_trim: decision time not measured"
  set nbad = 1
end
let tdecns = tdec * 1e9

* ---- kickback and supply current: code 18, IN toggling 10 mV about its threshold every cycle
* (D changes at every decision); kickback at the pins outside the networks, over two cycles with
* IN held 2 mV above the threshold
alter @vstep[pwl] = [ 0 0 1u 0 ]
let vin = vrefv + t18 + 2m
alter vin dc = $&vin
tran 5n 5.9u
let kin1 = 0
let kin2 = 0
let kr1 = 0
let kr2 = 0
let kd1 = 0
let kd2 = 0
let dvin = v(in) - vin
let dvref = v(ref) - vrefv
let ddiff = dvin - dvref
meas tran kin1 max dvin from=3.3u to=5.8u
meas tran kin2 min dvin from=3.3u to=5.8u
meas tran kr1 max dvref from=3.3u to=5.8u
meas tran kr2 min dvref from=3.3u to=5.8u
meas tran kd1 max ddiff from=3.3u to=5.8u
meas tran kd2 min ddiff from=3.3u to=5.8u
set s1 = "$&kin1"
set s2 = "$&kin2"
set s3 = "$&kr1"
set s4 = "$&kr2"
set s5 = "$&kd1"
set s6 = "$&kd2"
setplot const
destroy all
let kickin = abs($s1) * 1000
if abs($s2) * 1000 > kickin
  let kickin = abs($s2) * 1000
end
let kickref = abs($s3) * 1000
if abs($s4) * 1000 > kickref
  let kickref = abs($s4) * 1000
end
let kick = abs($s5) * 1000
if abs($s6) * 1000 > kick
  let kick = abs($s6) * 1000
end
let vsq = 10m
alter @vstep[pwl] = [ 0 -10m 1.9u -10m 1.902u 10m 3.15u 10m 3.152u -10m 4.4u -10m 4.402u 10m 5.65u 10m 5.652u -10m ]
tran 5n 5.9u
let idd = 0
let nd1 = -1
let nd2 = -1
meas tran idd avg i(vdd) from=2.99u to=5.49u
meas tran nd1 find v(d) at=4.2u
meas tran nd2 find v(d) at=5.45u
set s1 = "$&idd"
set s2 = "$&nd1"
set s3 = "$&nd2"
setplot const
destroy all
let iddua = -($s1) * 1e6
if ($s2 < half) | ($s3 > half) | ($s3 < -0.5)
  echo "slicer_trim: D did not follow the toggling input"
  set nbad = 1
end

if $nbad = 0
  let v0 = t0 * 1000
  let v18 = t18 * 1000
  let v63 = t63 * 1000
  let vl = lsb * 1000
  echo "thr_c0_mv = $&v0"
  echo "thr_c18_mv = $&v18"
  echo "thr_c63_mv = $&v63"
  echo "lsb_mv = $&vl"
  echo "dnl_max_lsb = $&dnl"
  echo "zero_code = $&zc"
  echo "idd_ua = $&iddua"
  echo "tdec_ns = $&tdecns"
  echo "kick_in_mv = $&kickin"
  echo "kick_ref_mv = $&kickref"
  echo "kick_mv = $&kick"
else
  echo "slicer_trim: figures withheld, see the messages above"
end
.endc
.end
