"""Residual null error after the trim (row R5), for one corner and mismatch sample, or with --drift how far
the threshold at the trimmed code moves over 450 us of listening (DR-4).

The transient is noiseless, so the chain's noise is left to the model.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from leanwake import benchenv

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1.25e-6
ZERO_IMBALANCE = 18
STEP_CODES = 4
# Clocks waited before each bisection decision. They shrink with the step, so that the chain (tau up
# to 2 us) leaves under 0.8 uV of any step unsettled.
SETTLE_CLOCKS = (6, 5, 4, 4, 3, 3, 3)
NULL_NAMES = ("search_code", "step_code", "threshold_null_uv", "threshold_step_uv")
DRIFT_NAMES = ("search_code", "threshold_null_uv", "threshold_late_uv", "detector_offset_uv")


class BenchError(Exception):
    """The simulation failed or printed something that can't be read."""


def logic_waits(path=ROOT / "rtl/lw_cal.sv"):
    """{T_DET, T_1, T_2R, T_2}: the logic's settle waits in clocks, read from its parameters."""
    text = Path(path).read_text()
    waits = {}
    for name in ("T_DET", "T_1", "T_2R", "T_2"):
        match = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise BenchError(f"{path}: no parameter {name}")
        waits[name] = int(match[1])
    return waits


def set_code(name):
    """Control lines that drive the six TRIM sources with the code held in the vector `name`."""
    lines = []
    for bit in range(5, -1, -1):
        lines.append(f"  let b{bit} = floor({name} / {2 ** bit}) - 2 * floor({name} / {2 ** (bit + 1)})")
    lines += [f"  alter vt{bit} dc = $&b{bit} * $&vdd" for bit in range(5, -1, -1)]
    return "\n".join(lines) + "\n"


def run_and_read(clocks, indent):
    """Control lines that run the transient `clocks` clocks on (a number or a control expression) and read
    the last decision into d."""
    lines = [f"let t = t + {clocks} * tclk", "stop when time > $&t", "resume", "delete all",
             "let n = length(time)", "let d = v(dec)[n - 1]"]
    return "".join(f"{indent}{line}\n" for line in lines)


def bisection(phase, decide_step):
    """Control lines that bisect the threshold of one phase and echo it: at the search's code (null), four
    codes up (step), or at the search's code again after 450 us of listening (late)."""
    code = "stepcode" if phase == "step" else "code"
    lines = [f"let c = {code}", set_code("c").rstrip("\n")]
    if phase == "late":
        # The clock runs on, as it does while listening, because its kickback holds part of the chain's DC.
        lines += ["let t = t + 450u + 12 * tclk", "stop when time > $&t", "resume", "delete all"]
    lines += ["let lo = -64e-6", "let hi = 64e-6", "let s = 0", f"while s < {len(SETTLE_CLOCKS)}",
              "  let mid = (lo + hi) / 2", "  alter vtap dc = $&mid", decide_step.rstrip("\n"),
              "  if d > vdd / 2", "    let hi = mid", "  else", "    let lo = mid", "  end", "  let s = s + 1", "end",
              "let thr = (lo + hi) / 2 * 1e6", f'echo "threshold_{phase}_uv = $&thr"', "alter vtap dc = 0"]
    if phase == "late":
        # an analog figure beside the drift's 1 uV steps, so that every mismatch sample prints its own
        lines += ["let n = length(time)", "let offset = (v(det_out)[n - 1] - v(rep_out)[n - 1]) * 1e6",
                  'echo "detector_offset_uv = $&offset"']
    return "\n".join(lines) + "\n"


def deck(header, netlist, vdd, waits, phases=("null", "step")):
    apply_trial = set_code("trial")
    decide_2, decide_step = run_and_read(2, "  "), run_and_read("settle[s]", "  ")
    t_sdet = 20e-6
    t_s1 = t_sdet + waits["T_DET"] * TCLK
    t_s2 = t_s1 + waits["T_1"] * TCLK
    t_s2r = t_s2 + waits["T_2R"] * TCLK
    t_search = t_s2r + waits["T_2"] * TCLK
    # The clock starts 10 clocks before SETTLE_1 opens, so that the slicer's kickback is in the chain's
    # state when SETTLE_2 opens.
    t_clk = t_s1 - 10 * TCLK
    # One transient, stopped and resumed by the control script. The search takes one decision a bit,
    # which is enough without noise, and then the threshold of each phase is bisected on vtap over
    # +-64 uV.
    return f"""* leanwake null bench (written by leanwake/nullbench.py)
.include "{header}"
.include "{netlist}"
.param t_sdet={t_sdet} t_s1={t_s1} t_s2={t_s2} t_s2r={t_s2r} t_clk={t_clk}
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}
iibias vdda ibias 100n
rrf rfin 0 300
* Controls as the logic's bridges drive them: 0 / vdd with 2 ns edges.
vsdet settle_det 0 pwl(0 {vdd} {{t_sdet}} {vdd} {{t_sdet+2n}} 0)
vs1 settle_1 0 pwl(0 {vdd} {{t_s1}} {vdd} {{t_s1+2n}} 0)
vs2 settle_2 0 pwl(0 {vdd} {{t_s2}} {vdd} {{t_s2+2n}} 0)
vs2r settle_2r 0 pwl(0 {vdd} {{t_s2r}} {vdd} {{t_s2r+2n}} 0)
vsf speed_f 0 {vdd}
* The clock, 800 kHz with 2 ns edges through 50 ohm, on from t_clk.
vclk_raw clk_raw 0 pulse(0 {vdd} 0.3125u 2n 2n 0.623u 1.25u)
vclk_en clk_en 0 pwl(0 0 {{t_clk}} 0 {{t_clk+1n}} 1)
bclk clk_s 0 V = v(clk_en) * v(clk_raw)
rclk clk_s clk 50
* Time-step guard: points every 1 ns around each rising CLK edge (doc/failures.md).
vbrk brk 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 1250n 0) r=0 td=311.5n
rbrk brk 0 1meg
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtap det_in det_out dc 0
xbias vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
xdet vdda 0 rfin vg ibdet settle_det det_out rep_out lw_detpair
xbb vdda 0 det_in rep_out out1 out1 vcm1 vbn vbnc vbp vbpc settle_1 speed_f lw_bbamp
xg2 vdda 0 out1 out2 vcm2 vbn vbnc vbp vbpc settle_2 settle_2r settle_1 lw_gain2
xsl vddd 0 out2 vcm2 clk trim5 trim4 trim3 trim2 trim1 trim0 dec lw_slicer
.save v(dec) v(det_out) v(rep_out)
.control
set num_threads=1
let vdd = {vdd}
let tclk = {TCLK}
compose settle values {" ".join(str(n) for n in SETTLE_CLOCKS)}
let t = {t_search} + 0.9 * tclk
* Decide: apply the code and the test voltage now, read the decision of the last of n clocks.
stop when time > $&t
tran 0.5u 2000u
delete all
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
{apply_trial}{decide_2}  if d > vdd / 2
    let code = trial
  end
  let bit = floor(bit / 2)
end
echo "search_code = $&code"
let stepcode = code + {STEP_CODES}
if stepcode > 63
  let stepcode = 63
end
echo "step_code = $&stepcode"
{"".join(bisection(phase, decide_step) for phase in phases)}.endc
.end
"""


def parse(text, names=NULL_NAMES):
    """{name: float} of the lines the deck echoes; a missing or non-numeric one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise BenchError(f"the simulation printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"{name} = {match[1]} is not a number") from None
    return found


def check_range(raw, bound):
    for name, value in raw.items():
        if name.startswith("threshold_") and abs(value) > bound * 0.98:
            raise BenchError(f"{name} = {value:.1f} uV: the threshold lies outside +-{bound:g} uV")


def figures(raw, bound=64.0):
    """The null bench's figures from the thresholds. A threshold at the edge of the bisection's range is
    outside it."""
    check_range(raw, bound)
    null = int(raw["search_code"])
    step = int(raw["step_code"]) - null
    if step <= 0:
        raise BenchError("the search ended at the top code, so no step could be measured")
    lsb = (raw["threshold_step_uv"] - raw["threshold_null_uv"]) / step
    first = raw["threshold_null_uv"]
    # The search keeps the highest code whose decision was 1 (threshold below zero); the next code up has
    # its threshold about one step higher. NULL is the one of the two nearer zero.
    if null < 63 and abs(first + lsb) < abs(first):
        null, first = null + 1, first + lsb
    return {"null_code": null, "residual_uv": abs(first), "lsb_uv": lsb,
            "untrimmed_uv": abs(first + (ZERO_IMBALANCE - null) * lsb)}


def drift_figures(raw, bound=64.0):
    """The drift bench's figure: how far the threshold at the search's code moved over 450 us of listening."""
    check_range(raw, bound)
    return {"drift_uv": raw["threshold_late_uv"] - raw["threshold_null_uv"],
            "detector_offset_uv": raw["detector_offset_uv"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leanwake.nullbench")
    parser.add_argument("--drift", action="store_true", help="read the threshold again after 450 us")
    drift = parser.parse_args(argv).drift
    try:
        folder, header, netlist, vdd = benchenv.read()
    except (KeyError, ValueError) as error:
        print(f"null bench: the environment lacks {error}", file=sys.stderr)
        return 2
    try:
        phases = ("null", "late") if drift else ("null", "step")
        (folder / "null.sp").write_text(deck(header, netlist, vdd, logic_waits(), phases))
        done = subprocess.run(["ngspice", "-b", "null.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "null.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}; see null.log")
        if drift:
            result = drift_figures(parse(done.stdout, DRIFT_NAMES))
        else:
            result = figures(parse(done.stdout))
    except BenchError as error:
        print(f"null bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
