"""lw_cal's flow figures (slacks, derate, violations and the estimated listening power) from the reports
of flow/report.tcl. A missing or garbled report or figure exits with status 2."""

import argparse
import math
import sys

TIMING = ("setup_slack_ns", "hold_slack_ns", "derate_late_pct", "derate_early_pct",
          "derate_sdc_late_pct", "derate_sdc_early_pct", "clock_gate_setup_slack_ns", "clock_gate_hold_slack_ns")
PARTS = ("always_on_registers", "gated_registers", "clock_tree")
LAYOUT = ("drc_markers", "antenna_nets", "unrouted_nets", "power_uw") + \
    tuple(f"power_{part}_uw" for part in PARTS) + tuple(f"count_{part}" for part in PARTS) + ("registers",)
COUNTS = ("drc_markers", "antenna_nets", "unrouted_nets") + tuple(f"count_{part}" for part in PARTS)
TEXT = ("corner", "liberty")
DERATE_AGREEMENT_PCT = 0.1
POWER_ROUNDING_UW = 1e-3


class FlowReportError(Exception):
    """A report can't be read."""


def parse(text, source="report"):
    """{name: value} from `name value` lines; corner and liberty stay text, every other value is a number."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise FlowReportError(f"{source}, line {number}: expected 'name value', got {line!r}")
        name, word = words
        if name in values:
            raise FlowReportError(f"{source}, line {number}: {name} given twice")
        if name in TEXT:
            values[name] = word
            continue
        try:
            value = float(word)
        except ValueError:
            raise FlowReportError(f"{source}, line {number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{source}, line {number}: {name} is {word}")
        values[name] = value
    return values


def read(path, required):
    """parse() of a file that must hold every name in `required`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from None
    values = parse(text, path)
    missing = [name for name in required if name not in values]
    if missing:
        raise FlowReportError(f"{path} lacks {', '.join(missing)}")
    return values


def figures(timing, layout):
    """The bench's figures from the timing reports (one per corner) and the layout report."""
    if not timing:
        raise FlowReportError("no timing report")
    for report in timing:
        for name in TIMING + ("corner",):
            if name not in report:
                raise FlowReportError(f"a timing report lacks {name}")
    for name in LAYOUT:
        if name not in layout:
            raise FlowReportError(f"the layout report lacks {name}")
    for report in timing:
        for side in ("late", "early"):
            timer, stated = report[f"derate_{side}_pct"], report[f"derate_sdc_{side}_pct"]
            if abs(timer - stated) > DERATE_AGREEMENT_PCT:
                raise FlowReportError(f"{report['corner']}: the timer's {side} derate is {timer} % "
                                      f"where the SDC states {stated} %")
    for name in COUNTS:
        if layout[name] < 0 or layout[name] != int(layout[name]):
            raise FlowReportError(f"{name} is not a count: {layout[name]}")
    if layout["count_always_on_registers"] + layout["count_gated_registers"] != layout["registers"]:
        raise FlowReportError(f"{layout['count_always_on_registers']:.0f} always-on and "
                              f"{layout['count_gated_registers']:.0f} gated registers are not the "
                              f"{layout['registers']:.0f} registers of the block")
    parts = {part: layout[f"power_{part}_uw"] for part in PARTS}
    if min(parts.values()) < 0 or sum(parts.values()) > layout["power_uw"] + POWER_ROUNDING_UW:
        raise FlowReportError(f"the power's parts {parts} do not fit in its total {layout['power_uw']}")
    result = {
        "violations": int(sum(layout[name] for name in ("drc_markers", "antenna_nets", "unrouted_nets"))),
        "setup_slack_ns": min(report["setup_slack_ns"] for report in timing),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in timing),
        "clock_gate_setup_slack_ns": min(report["clock_gate_setup_slack_ns"] for report in timing),
        "clock_gate_hold_slack_ns": min(report["clock_gate_hold_slack_ns"] for report in timing),
        "derate_pct": min(min(report["derate_sdc_late_pct"], report["derate_sdc_early_pct"]) for report in timing),
        "logic_power_uw": layout["power_uw"],
    }
    for part in PARTS:
        result[f"logic_power_{part}_uw"] = parts[part]
    result["logic_power_other_uw"] = max(0.0, layout["power_uw"] - sum(parts.values()))
    for part in ("always_on_registers", "gated_registers"):
        result[part] = int(layout[f"count_{part}"])
    for report in timing:
        result[f"setup_slack_{report['corner']}_ns"] = report["setup_slack_ns"]
        result[f"hold_slack_{report['corner']}_ns"] = report["hold_slack_ns"]
    return result


def cpu_seconds(path):
    """User plus system seconds from a file of `time -f '%U %S'`."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from None
    try:
        user, system = (float(word) for word in words[-2:]) if len(words) >= 2 else (None, None)
    except ValueError:
        user = None
    if user is None:
        raise FlowReportError(f"{path}: expected user and system seconds, got {' '.join(words)!r}")
    return user + system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--timing", nargs="+", required=True, help="one report per corner")
    parser.add_argument("--layout", required=True, help="the report with the violation counts and the power")
    parser.add_argument("--cpu", help="the flow's CPU time, as written by time -f '%%U %%S'")
    args = parser.parse_args(argv)
    try:
        timing = [read(path, TIMING + ("corner",)) for path in args.timing]
        result = figures(timing, read(args.layout, LAYOUT))
        cpu = None if args.cpu is None else cpu_seconds(args.cpu)
    except FlowReportError as error:
        print(f"flowreport error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print("logic_power_uw is an estimate while listening with a quiet pin: OpenSTA at 800 kHz, typical Liberty, "
          "SPEF of the routed block, the decision low but for a deafness probe every 1035 clocks, each run counter "
          "bit and gated clock at its own rate, the rest propagated")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
