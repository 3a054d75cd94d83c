slicer_trim: lw_slicer threshold against trim code, current, decision time, kickback

* supply and 800 kHz clock
VDD vdds 0 {vdd}
RDD vdds vddd 10
VCK ckx 0 pulse(0 {vdd} 0.5u 2n 2n 623n 1250n)
RCK ckx clk 50

* REF like VCM2, 1 Mohm and 2 pF
VREF refx 0 0.9
RREFS refx ref 1meg
XCREFS ref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* IN like lw_gain2's closed-loop output
* 2 Mohm and 25 fF match lw_gain2's output impedance from .ac (2.0 Mohm flat to 1 MHz, 0.64 Mohm at
* 10 MHz). VSTEP adds steps to the DC level, and ERAMP adds the staircase in the hysteresis run only.
VIN inx 0 0.9
VSTEP iny inx pwl(0 0 1u 0)
ERAMP iny2 iny rampn 0 0
RINS iny2 in 2meg
XCINS in 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
* staircase of 84 decisions in 0.04 mV steps
VRAMPS rampn 0 pwl(0 -0.80m 600n -0.80m 601n -0.80m 1850n -0.80m 1851n -0.80m 3100n -0.80m
+ 3101n -0.80m 4350n -0.80m 4351n -0.76m 5600n -0.76m 5601n -0.72m 6850n -0.72m 6851n -0.68m
+ 8100n -0.68m 8101n -0.64m 9350n -0.64m 9351n -0.60m 10600n -0.60m 10601n -0.56m 11850n -0.56m
+ 11851n -0.52m 13100n -0.52m 13101n -0.48m 14350n -0.48m 14351n -0.44m 15600n -0.44m 15601n -0.40m
+ 16850n -0.40m 16851n -0.36m 18100n -0.36m 18101n -0.32m 19350n -0.32m 19351n -0.28m 20600n -0.28m
+ 20601n -0.24m 21850n -0.24m 21851n -0.20m 23100n -0.20m 23101n -0.16m 24350n -0.16m 24351n -0.12m
+ 25600n -0.12m 25601n -0.08m 26850n -0.08m 26851n -0.04m 28100n -0.04m 28101n 0.00m 29350n 0.00m
+ 29351n 0.04m 30600n 0.04m 30601n 0.08m 31850n 0.08m 31851n 0.12m 33100n 0.12m 33101n 0.16m
+ 34350n 0.16m 34351n 0.20m 35600n 0.20m 35601n 0.24m 36850n 0.24m 36851n 0.28m 38100n 0.28m
+ 38101n 0.32m 39350n 0.32m 39351n 0.36m 40600n 0.36m 40601n 0.40m 41850n 0.40m 41851n 0.44m
+ 43100n 0.44m 43101n 0.48m 44350n 0.48m 44351n 0.52m 45600n 0.52m 45601n 0.56m 46850n 0.56m
+ 46851n 0.60m 48100n 0.60m 48101n 0.64m 49350n 0.64m 49351n 0.68m 50600n 0.68m 50601n 0.72m
+ 51850n 0.72m 51851n 0.76m 53100n 0.76m 53101n 0.80m 54350n 0.80m 54351n 0.76m 55600n 0.76m
+ 55601n 0.72m 56850n 0.72m 56851n 0.68m 58100n 0.68m 58101n 0.64m 59350n 0.64m 59351n 0.60m
+ 60600n 0.60m 60601n 0.56m 61850n 0.56m 61851n 0.52m 63100n 0.52m 63101n 0.48m 64350n 0.48m
+ 64351n 0.44m 65600n 0.44m 65601n 0.40m 66850n 0.40m 66851n 0.36m 68100n 0.36m 68101n 0.32m
+ 69350n 0.32m 69351n 0.28m 70600n 0.28m 70601n 0.24m 71850n 0.24m 71851n 0.20m 73100n 0.20m
+ 73101n 0.16m 74350n 0.16m 74351n 0.12m 75600n 0.12m 75601n 0.08m 76850n 0.08m 76851n 0.04m
+ 78100n 0.04m 78101n 0.00m 79350n 0.00m 79351n -0.04m 80600n -0.04m 80601n -0.08m 81850n -0.08m
+ 81851n -0.12m 83100n -0.12m 83101n -0.16m 84350n -0.16m 84351n -0.20m 85600n -0.20m 85601n -0.24m
+ 86850n -0.24m 86851n -0.28m 88100n -0.28m 88101n -0.32m 89350n -0.32m 89351n -0.36m 90600n -0.36m
+ 90601n -0.40m 91850n -0.40m 91851n -0.44m 93100n -0.44m 93101n -0.48m 94350n -0.48m 94351n -0.52m
+ 95600n -0.52m 95601n -0.56m 96850n -0.56m 96851n -0.60m 98100n -0.60m 98101n -0.64m 99350n -0.64m
+ 99351n -0.68m 100600n -0.68m 100601n -0.72m 101850n -0.72m 101851n -0.76m 103100n -0.76m
+ 103101n -0.80m)
RRAMPS rampn 0 1meg

* trim code
VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vddd 0 in ref clk trim5 trim4 trim3 trim2 trim1 trim0 d lw_slicer

* Time-step guard with 1 ns steps from 1 ns before to 16 ns after each rising CLK edge, which holds
* the threshold within 0.01 mV. With no guard it moved by up to 0.9 mV (fast_hot).
VBRK brk 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 1250n 0) r=0 td=499n
RBRK brk 0 1meg

* logic input inverter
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

* threshold of each code by bisection
* Each step runs five clocks from the operating point with IN held and reads the fifth decision.

foreach code 0 63 31 7 8 15 16 17 18 19 32 47 48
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
  * Codes 0 and 63 take the full span and code 31 a window about their line. The rest take a
  * narrow window about the parabola through codes 0, 31 and 63.
  let nit = 9
  if $code = 0
    let lo = -0.10
    let hi = 0.16
    let nit = 11
  end
  if $code = 63
    let lo = -0.10
    let hi = 0.24
    let nit = 11
  end
  if $code = 31
    let pred = $thr0 + ($thr63 - $thr0) * cc / 63
    let lo = pred - 0.04
    let hi = pred + 0.01
    let nit = 10
  end
  if nit = 9
    let pred = $thr0 * (cc - 31) * (cc - 63) / (31 * 63) + $thr31 * cc * (cc - 63) / (31 * (31 - 63)) + $thr63 * cc * (cc - 31) / (63 * 32)
    let lo = pred - 0.008
    let hi = pred + 0.008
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

* figures from the thresholds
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
* zero code by interpolation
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

* decision time, 1 mV overdrive at code 18
* IN steps across the threshold after the fourth decision, and the fifth is timed from CLK to D.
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
meas tran tdec trig v(clk) val=$&half rise=1 td=5.4u targ v(d) val=$&half rise=1 td=5.4u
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

* kickback, IN 2 mV above threshold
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
* supply current, IN toggling 10 mV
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

* hysteresis staircase at code 18
alter @vstep[pwl] = [ 0 0 1u 0 ]
let vin = vrefv + t18
alter vin dc = $&vin
alter @eramp[gain] = 1
tran 5n 105.6u
let k = 0
let kup = -1
let kdn = -1
let nlow = 0
while k < 84
  let tk = 0.59u + k * 1.25u
  let dd = -1
  meas tran dd find v(d) at=$&tk
  if dd < -0.5
    echo "slicer_trim: staircase decision not read"
    set nbad = 1
  end
  if (k < 4) & (dd > half)
    let nlow = nlow + 1
  end
  if (k >= 4) & (k < 44) & (kup < 0) & (dd > half)
    let kup = k
  end
  if (k >= 44) & (kdn < 0) & (dd < half)
    let kdn = k
  end
  let k = k + 1
end
set s1 = "$&kup"
set s2 = "$&kdn"
set s3 = "$&nlow"
setplot const
destroy all
alter @eramp[gain] = 0
let kup = $s1
let kdn = $s2
if (kup < 5) | (kdn < 45) | ($s3 > 0)
  echo "slicer_trim: the staircase did not cross the threshold inside its span"
  set nbad = 1
end
* The level of decision k is -0.8 mV for k < 4, then rises 0.04 mV a step to k = 43 and falls.
let thup = -0.8m + 0.04m * (kup - 3) - 0.02m
let thdn = 0.8m - 0.04m * (kdn - 43) + 0.02m
let hyst = (thup - thdn) * 1000

* threshold after 12 ones or 12 zeros
* IN is driven stiffly here (RINS 10 ohm). Behind 2 Mohm a 4 mV step keeps about 0.4 mV after one
* clock, which is the chain's bandwidth and not memory in the slicer.
alter rins = 10
foreach hs 1 -1
  let lo = t18 - 1m
  let hi = t18 + 1m
  let it = 0
  while it < 7
    let mid = (lo + hi) / 2
    let vin = vrefv + mid
    alter vin dc = $&vin
    let hv = $hs * 4m + t18 - mid
    alter @vstep[pwl] = [ 0 $&hv 14.28u $&hv 14.281u 0 ]
    tran 5n 15.6u
    let dval = -1
    meas tran dval find v(d) at=15.59u
    set dvs = "$&dval"
    setplot const
    destroy all
    let dval = $dvs
    if dval < -0.5
      echo "slicer_trim: decision after a history not read"
      set nbad = 1
    end
    if dval > half
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let thh = (lo + hi) / 2
  if (thh - (t18 - 1m) < 0.05m) | ((t18 + 1m) - thh < 0.05m)
    echo "slicer_trim: threshold after a history at the end of its bracket"
    set nbad = 1
  end
  set thh$hs = "$&thh"
end
alter rins = 2meg
let tha1 = $thh1 * 1000
let tha0 = $thh-1 * 1000
let hist = tha1 - tha0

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
  echo "hyst_mv = $&hyst"
  echo "thr_after1_mv = $&tha1"
  echo "thr_after0_mv = $&tha0"
  echo "hist_mv = $&hist"
else
  echo "slicer_trim: figures withheld, see the messages above"
end
.endc
.end
