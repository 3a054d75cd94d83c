"""The model bench: the detector's operating point, the chain's noise and the detector's shift simulated at the
corner under test, and the model's figures from them (R4, R7 and the model's agreement)."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from leanwake import benchenv, model, wrdata

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 433.92e6
PERIOD = 1 / CARRIER
WANTED = 5e-3
BLOCKER = 36e-3
BEAT = 2e6
BANDWIDTH = {"fast": 100e3, "slow": 10e3}
CLOCK = 800e3
GAIN2_SLICER = 10e-9
SWEEP = 20e-9
TRAN_STOP = 4e-6
TRAN_AVERAGE = (3.8e-6, 4e-6)


class BenchError(Exception):
    """A simulation failed or printed something that can't be read."""


def subcircuit(path, name):
    """{device: (nodes, model)} of the kit devices in .subckt `name` of a netlist, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            break
        if inside:
            if words[0] == "+" or line.startswith("+"):
                if lines:
                    lines[-1] += " " + line.lstrip("+ ").lower()
                continue
            lines.append(line.lower())
    if not inside:
        raise BenchError(f"{path}: no .subckt {name}")
    devices = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        kit = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if words[0].startswith("x") and kit:
            devices[words[0]] = (words[1:kit[0]], words[kit[0]])
    if not devices:
        raise BenchError(f"{path}: .subckt {name} holds no kit device")
    return devices


def followers(devices, gate, source):
    """Names of the NMOS devices with their gate on `gate` and a source or drain on `source`."""
    found = [name for name, (nodes, kind) in devices.items()
             if "nfet" in kind and len(nodes) == 4 and nodes[1] == gate and source in (nodes[0], nodes[2])]
    if not found:
        raise BenchError(f"no follower with its gate on {gate} and its source on {source}")
    return sorted(found)


def classify(devices):
    """{device: group} of lw_detpair: the followers, the sinks and their reference (gate on IBDET), and
    the gate network with the termination (every PMOS and resistor). The settle inverters and the
    capacitors make no noise of note and fall under the gate network."""
    groups = {}
    for name, (nodes, kind) in devices.items():
        if "nfet" in kind and len(nodes) == 4 and nodes[1] in ("g1", "g2"):
            groups[name] = "detector"
        elif "nfet" in kind and len(nodes) == 4 and nodes[1] == "ibdet":
            groups[name] = "sinks"
        else:
            groups[name] = "gate"
    return groups


def probe(name, kind, value):
    return f"@m.xd.{name}.m{kind}[{value}]"


def det_deck(header, netlist, vdd, detector, replica, kinds):
    sums = []
    for side, names in (("det", detector), ("rep", replica)):
        for value in ("id", "gm"):
            sums.append(f"let {value}_{side} = " + " + ".join(probe(n, kinds[n], value) for n in names))
    sums = "\n".join(sums)
    tmax = PERIOD / 40
    return f"""* leanwake model bench: lw_detpair's operating point, gain, impedance, RF noise and shift
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Ib vdda ibias 100n
Xb vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
Vset set 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 7n 0)
Vrf rfs 0 dc 0 ac 1 sin(0 0 {CARRIER} 20n)
Rs rfs rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair
XLD det_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XLR rep_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Idraw det_out 0 dc 0 ac 0
.control
set num_threads=1
option sparse

* operating point with SETTLE_DET high, gates on VG
op
{sums}
let vdet = v(det_out)
let vrep = v(rep_out)
echo "id_det = $&id_det"
echo "gm_det = $&gm_det"
echo "id_rep = $&id_rep"
echo "gm_rep = $&gm_rep"
echo "vdet_op = $&vdet"
echo "vrep_op = $&vrep"

* current drawn from det_out: dVs/dI = -1/gm, d2Vs/dI2 = gm'/gm^3
dc idraw {-SWEEP} {SWEEP} {SWEEP / 20}
wrdata model_dc.txt v(det_out)

* small-signal points with SETTLE_DET low, gates on their pseudo-resistors
alter vset dc = 0
op
let vdet_low = v(det_out)
echo "vdet_low = $&vdet_low"
ac lin 2 {CARRIER} {CARRIER + 1e3}
let gate_swing = mag(v(xd.g1) - v(det_out))
let gate_gain = mean(gate_swing) / 0.5
echo "gate_gain = $&gate_gain"
noise v(xd.g1, det_out) vrf lin 2 {CARRIER} {CARRIER + 1e3}
setplot previous
let vni = onoise_spectrum[0]
echo "gate_rf_noise = $&vni"
alter vrf acmag = 0
alter idraw acmag = 1
ac dec 10 100 10meg
let zmag = mag(v(det_out))
meas ac z_low find zmag at=1k
meas ac z_beat find zmag at={BEAT}
echo "z_low = $&z_low"
echo "z_beat = $&z_beat"
alter idraw acmag = 0

* shift of det_out - rep_out at {WANTED * 1e3:g} mV peak (EMF twice that), against no carrier; the gates sit
* on 1e12 ohm and integrate the Newton error as charge, so the transients run at reltol 1e-6
alter vset dc = {vdd}
option reltol=1e-6
alter @vrf[sin] = [ 0 0 {CARRIER} 20n ]
tran 0.2n {TRAN_STOP} 0 {tmax}
let vd = v(det_out) - v(rep_out)
meas tran base avg vd from={TRAN_AVERAGE[0]} to={TRAN_AVERAGE[1]}
meas tran base_ok avg v(det_out) from={TRAN_AVERAGE[0]} to={TRAN_AVERAGE[1]}
echo "tran_base = $&base"
echo "tran_base_det = $&base_ok"
alter @vrf[sin] = [ 0 {2 * WANTED} {CARRIER} 20n ]
tran 0.2n {TRAN_STOP} 0 {tmax}
let vd = v(det_out) - v(rep_out)
meas tran wanted avg vd from={TRAN_AVERAGE[0]} to={TRAN_AVERAGE[1]}
meas tran wanted_ok avg v(det_out) from={TRAN_AVERAGE[0]} to={TRAN_AVERAGE[1]}
echo "tran_wanted = $&wanted"
echo "tran_wanted_det = $&wanted_ok"
.endc
.end
"""


def chain_deck(header, netlist, vdd):
    passes = []
    for mode, level in (("fast", vdd), ("slow", 0)):
        passes.append(f"""
* {mode} mode
alter vspeed dc = {level}
op
let out1_{mode} = v(out1) - v(vcm1)
let out2_{mode} = v(out2) - v(vcm2)
echo "out1_{mode} = $&out1_{mode}"
echo "out2_{mode} = $&out2_{mode}"
alter vtap acmag = 1
ac dec 8 1e-4 10meg
let gain = mag(v(out2))
wrdata model_gain_{mode}.txt gain
alter vtap acmag = 0
noise v(out2) vtap dec 8 1e-4 1meg 1
setplot previous
write model_noise_{mode}.raw all
""")
    return f"""* leanwake model bench: the chain's gain and noise, referred to DET_OUT
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Rddd vdd vddd 10
Ib vdda ibias 100n
Xb vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
Rs rfin 0 300
Xd vdda 0 rfin vg ibdet 0 det_out rep_out lw_detpair
Vtap det_in det_out dc 0 ac 0
Vspeed speed 0 {vdd}
Xbb vdda 0 det_in rep_out out1 out1 vcm1 vbn vbnc vbp vbpc 0 speed lw_bbamp
Xg2 vdda 0 out1 out2 vcm2 vbn vbnc vbp vbpc 0 0 0 lw_gain2
* the slicer in reset (CLK low) at trim code 18
Xsl vddd 0 out2 vcm2 0 0 vddd 0 0 vddd 0 dec lw_slicer
.control
set num_threads=1
set filetype=ascii
* The feedback nodes sit on zero-bias junctions of 1e12 ohm and more: reltol 1e-3 lets Newton reach the
* DC point, and the small-signal figures do not depend on it (bbamp_loop).
option sparse reltol=1e-3
{"".join(passes)}
.endc
.end
"""


def run(folder, name, text, log):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    if re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise BenchError(f"ngspice reported an error on {name}; see {log}")
    return done.stdout


def parse(text, names):
    """{name: float} of `name = value` lines; a missing or non-numeric one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise BenchError(f"the simulation printed no {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise BenchError(f"{name} = {matches[-1]} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"{name} = {matches[-1]} is not finite")
        found[name] = value
    return found


def read_raw(path):
    """(names, values) of an ngspice ASCII raw file of one real plot; values has a row per point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such noise file")
    text = path.read_text()
    header, separator, body = text.partition("\nValues:\n")
    if not separator or "\nVariables:\n" not in header:
        raise BenchError(f"{path}: not an ngspice ASCII raw file")
    counts = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header), re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    if not all(counts):
        raise BenchError(f"{path}: no variable or point count")
    variables, points = int(counts[0][1]), int(counts[1][1])
    names = []
    for line in header.split("\nVariables:\n", 1)[1].splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].isdigit():
            raise BenchError(f"{path}: garbled variable line {line[:60]!r}")
        names.append(words[1])
    if len(names) != variables:
        raise BenchError(f"{path}: {len(names)} variables listed, {variables} announced")
    words = body.split()
    if len(words) != points * (variables + 1):
        raise BenchError(f"{path}: {len(words)} values, expected {points * (variables + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, variables + 1)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)) or points < 2:
        raise BenchError(f"{path}: a value is not finite, or fewer than two points")
    return names, table[:, 1:]


def device_path(name):
    """(instance path, flicker) of a per-device .noise vector, or None for totals and single mechanisms."""
    flicker = False
    if name.startswith("onoise.m."):
        parts = name[len("onoise.m."):].split(".")
        if parts[-1] == "1overf":
            flicker, parts = True, parts[:-1]
        if not parts[-1].startswith("m"):
            return None
        return ".".join(parts[:-1]), flicker
    if name.startswith("onoise_r") and not name.startswith("onoise_spectrum"):
        body = name[len("onoise_"):]
        if body.endswith("_thermal"):
            return None
        if body.endswith("_1overf"):
            flicker, body = True, body[: -len("_1overf")]
        parts = body.split(".")
        if len(parts) == 1:
            return parts[0], flicker
        return ".".join(parts[1:3] if parts[0] == "r" else parts[:2]), flicker
    return None


def group_of(path, detpair):
    """The contribution row of a noise source at instance path `path`."""
    top, _, rest = path.partition(".")
    if top == "xd":
        return detpair.get(rest.split(".")[0], "gate")
    return {"xb": "sinks", "xbb": "bbamp", "xg2": "gain2", "xsl": "gain2"}.get(top, "bench")


def referred_groups(names, values, gain, detpair):
    """{group: density at DET_OUT} per group of sources (white part; 'flicker' holds every 1/f part),
    from a noise plot's per-device output densities divided by the chain's gain."""
    if "frequency" not in names:
        raise BenchError("the noise file has no frequency")
    power = {}
    for k, name in enumerate(names):
        found = device_path(name)
        if found is None:
            continue
        path, flicker = found
        group = "flicker" if flicker else group_of(path, detpair)
        power[group] = power.get(group, 0.0) + values[:, k] ** 2
    if not power:
        raise BenchError("the noise file holds no per-device noise")
    # a device's flicker part is inside its own total: take it out of the white rows
    flicker = np.zeros(len(values))
    for k, name in enumerate(names):
        found = device_path(name)
        if found is not None and found[1]:
            flicker = flicker + values[:, k] ** 2
            group = group_of(found[0], detpair)
            power[group] = power[group] - values[:, k] ** 2
    frequency = values[:, names.index("frequency")]
    return frequency, {group: np.sqrt(np.maximum(p, 0.0)) / gain for group, p in power.items()}


def chain_gain(path):
    """(frequency, |gain|) from wrdata, the peak and the high-pass corner (the lowest -3 dB point)."""
    try:
        frequency, (gain,) = wrdata.read(path, 1)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None
    return frequency, gain, high_pass(frequency, gain)


def high_pass(frequency, gain):
    """The lowest frequency below the peak where the gain crosses its peak / sqrt(2), interpolated in log."""
    peak = int(np.argmax(gain))
    level = gain[peak] / np.sqrt(2)
    below = np.nonzero(gain[:peak + 1] < level)[0]
    if len(below) == 0:
        raise BenchError("the chain's gain never falls 3 dB below its peak at low frequency")
    k = below[-1]
    fraction = np.log(level / gain[k]) / np.log(gain[k + 1] / gain[k])
    return float(np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k])))


def slope_and_curvature(draw, vout):
    """dV/dI and d2V/dI2 at zero from a cubic fit of DET_OUT against the current drawn from it."""
    scale = np.max(np.abs(draw))
    coefficients = np.polyfit(draw / scale, vout, 3)
    return coefficients[2] / scale, 2 * coefficients[1] / scale ** 2


def count_average(path=ROOT / "rtl/lw_cal.sv"):
    """COUNT_AVG of the logic: the decisions whose codes are averaged into NULL."""
    match = re.search(r"parameter\s+int\s+unsigned\s+COUNT_AVG\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no parameter COUNT_AVG")
    return int(match[1])


def figures(op, gain_fast, gain_slow, noise_fast, noise_slow, detpair, decisions):
    """Every figure of the bench from the decks' outputs (see main)."""
    result = {}
    v0 = op["id_det"] / op["gm_det"]
    a = op["gate_gain"]
    gm_dc = -1 / op["slope"]
    gm_over_gm_prime = op["slope"] ** 2 / op["curvature"]
    result["id_over_gm_mv"] = v0 * 1e3
    result["gm_us"] = op["gm_det"] * 1e6
    result["id_na"] = op["id_det"] * 1e9
    result["gm_dc_us"] = gm_dc * 1e6
    result["gm_over_gm_prime_mv"] = gm_over_gm_prime * 1e3
    result["gm_ratio"] = model.inversion_ratio(v0, gm_over_gm_prime)
    result["gate_gain"] = a

    # shift at 5 mV peak, model against transistors
    shift_model = float(model.shift(WANTED, v0, a))
    shift_tran = op["tran_wanted"] - op["tran_base"]
    result["shift_model_uv"] = shift_model * 1e6
    result["shift_tran_uv"] = shift_tran * 1e6
    result["shift_error_db"] = model.error_db(shift_model, shift_tran) if shift_tran > 0 else float("inf")

    # blocker: gain change and folded RF noise (an estimate from .noise)
    h = op["z_beat"] / op["z_low"]
    vb = a * BLOCKER
    result["beat_response"] = h
    result["blocker_gain_db"] = float(model.db(model.gain_change(vb, v0, h)))
    result["blocker_noise_estimate_nv"] = float(model.blocker_folded_density(op["id_det"], op["gm_det"], v0, vb,
                                                                    op["gate_rf_noise"])) * 1e9

    # noise, detector-referred
    channel = float(np.hypot(model.channel_density(op["id_det"], op["gm_det"]),
                             model.channel_density(op["id_rep"], op["gm_rep"])))
    result["channel_nv"] = channel * 1e9
    for mode, (frequency_gain, gain, corner), (names, values) in (
            ("fast", gain_fast, noise_fast), ("slow", gain_slow, noise_slow)):
        frequency = values[:, names.index("frequency")]
        magnitude = np.interp(np.log(frequency), np.log(frequency_gain), gain)
        frequency, groups = referred_groups(names, values, magnitude, detpair)
        band = BANDWIDTH[mode]
        flat = np.full(len(frequency), 1.0)
        table = {
            "detector": (frequency, groups.get("detector", 0 * flat)),
            "sinks": (frequency, groups.get("sinks", 0 * flat)),
            "bbamp": (frequency, groups.get("bbamp", 0 * flat)),
            "gain2_slicer": (frequency, GAIN2_SLICER * flat),
            "flicker": (frequency, np.hypot(groups.get("flicker", 0 * flat), groups.get("gate", 0 * flat))),
        }
        rms, total = model.contributions(table, corner, band)
        theory = dict(table, detector=(frequency, channel * flat))
        _, total_theory = model.contributions(theory, corner, band)
        at = float(np.argmin(np.abs(frequency - band / 2)))
        result[f"hp_{mode}_hz"] = corner
        for row, value in rms.items():
            result[f"{row}_{mode}_uv"] = value * 1e6
        result[f"detector_{mode}_nv"] = table["detector"][1][int(at)] * 1e9
        result[f"bbamp_{mode}_nv"] = table["bbamp"][1][int(at)] * 1e9
        result[f"gain2_{mode}_nv"] = groups.get("gain2", 0 * flat)[int(at)] * 1e9
        result[f"noise_{mode}_uv"] = total * 1e6
        result[f"sens_{mode}_mv"] = model.sensitivity(total, v0, a) * 1e3
        result[f"sens_{mode}_2qi_mv"] = model.sensitivity(total_theory, v0, a) * 1e3
        result[f"largest_{mode}"] = model.worst(rms)[0]
        if mode == "fast":
            result["noise_uv"] = model.null_spread(total, decisions, band, CLOCK) * 1e6
    return result


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        folder, header, netlist, vdd = benchenv.read()
    except (KeyError, ValueError) as error:
        print(f"model bench: the environment lacks {error}", file=sys.stderr)
        return 2
    try:
        devices = subcircuit(netlist, "lw_detpair")
        detector, replica = followers(devices, "g1", "det_out"), followers(devices, "g2", "rep_out")
        kinds = {name: kind for name, (_, kind) in devices.items()}
        text = run(folder, "model_det.sp", det_deck(header, netlist, vdd, detector, replica, kinds), "model_det.log")
        op = parse(text, ("id_det", "gm_det", "id_rep", "gm_rep", "vdet_op", "vdet_low", "gate_gain",
                          "gate_rf_noise", "z_low", "z_beat", "tran_base", "tran_wanted",
                          "tran_base_det", "tran_wanted_det"))
        for name in ("vdet_op", "vdet_low", "tran_base_det", "tran_wanted_det"):
            if op[name] < 0.3:
                raise BenchError(f"{name} = {op[name]:.3f} V: the detector left its operating point")
        try:
            draw, (vout,) = wrdata.read(folder / "model_dc.txt", 1)
        except wrdata.WrdataError as error:
            raise BenchError(str(error)) from None
        op["slope"], op["curvature"] = slope_and_curvature(draw, vout)
        if not (op["slope"] < 0 and op["curvature"] > 0):
            raise BenchError("DET_OUT does not fall, or falls without curvature, as current is drawn from it")

        text = run(folder, "model_chain.sp", chain_deck(header, netlist, vdd), "model_chain.log")
        levels = parse(text, ("out1_fast", "out2_fast", "out1_slow", "out2_slow"))
        for name, value in levels.items():
            if abs(value) > 0.2:
                raise BenchError(f"{name} = {value:.3f} V from its reference: no DC point for the chain")
        result = figures(op, chain_gain(folder / "model_gain_fast.txt"), chain_gain(folder / "model_gain_slow.txt"),
                         read_raw(folder / "model_noise_fast.raw"), read_raw(folder / "model_noise_slow.raw"),
                         classify(devices), count_average())
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if not isinstance(value, str) else f"# {name}: {value}")
    print("# blocker_noise_estimate_nv is an estimate from .noise at the carrier: ngspice has no periodic noise analysis")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
