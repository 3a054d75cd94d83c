slicer_noise: estimate of lw_slicer's input-referred noise from .noise of its input pair
* This is an estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient.

VDD vdds 0 {vdd}
VCK ck 0 {vdd}
* lw_slicer's pair at its evaluation point, drains mid-way through integration
VG1 g1 0 dc 0.9 ac 1
VG2 g2 0 dc 0.9
VDP dp 0 1.4
VSP dp p 0
VSQ dp q 0
XM1 p g1 tail 0 sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM2 q g2 tail 0 sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XMT tail ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* differential drain current, 1 V per A
HD out 0 VSP 1
HQ outq 0 VSQ 1
EDIF diff 0 out outq 1
RDIF diff 0 1meg

.control
set num_threads=1
op
let id1 = i(vsp) * 1e6
set s1 = "$&id1"
noise v(diff) vg1 dec 20 1meg 1g
setplot noise1
* dec 20 from 1 MHz, so index 20 is 10 MHz and index 40 is 100 MHz
let vn10 = inoise_spectrum[20]
let vn100 = inoise_spectrum[40]
let f100 = frequency[40]
if abs(f100 - 100meg) > 1meg
  let vn100 = -1
end
if (vn10 <= 0) | (vn100 <= 0)
  echo "slicer_noise: density not read"
else
  * The white part is integrated over 1/(2 t_int), with t_int = 10 ns from the CLK edge to
  * regeneration in slicer_trim's waveforms at tt.
  let vrms = vn100 * sqrt(1 / (2 * 10n)) * 1e6
  let d10 = vn10 * 1e9
  let d100 = vn100 * 1e9
  echo "pair_id_ua = $s1"
  echo "vn_10meg_nv = $&d10"
  echo "vn_100meg_nv = $&d100"
  echo "vn_in_uv_rms = $&vrms"
end
.endc
.end
