"""lw_cal's routed netlist as a SPICE subcircuit of sky130_fd_sc_hd cells, and the macro with it in place of
the d_cosim block: python3 flow/cells_spice.py NETLIST.v CELLS.spice OUT_DIR."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
# the output pins of the library's cells, which the netlist may leave out where they drive nothing
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}

# the macro's node on each of lw_cal's ports
MACRO_NODES = {"clk": "CLK", "rst_n": "RST_N", "speed": "SPEED", "d": "dec", "settle_det": "settle_det",
               "settle_1": "settle_1", "settle_2": "settle_2", "settle_2r": "settle_2r", "speed_f": "speed_f",
               "ready": "READY", "cal_fail": "CAL_FAIL", "overload": "OVERLOAD", "dout": "DOUT"}
MACRO_BUSES = {"margin": "MARGIN", "trim": "trim", "null_code": "NULL"}


class NetlistError(Exception):
    """The netlist or the macro can't be converted."""


def cell_pins(spice_text):
    """{cell: [pin, ...]} from the .subckt lines of the kit's cell SPICE."""
    pins = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    """The module's statements, split on semicolons outside escaped identifiers."""
    result, current, escaped = [], [], False
    for char in text:
        if escaped:
            current.append(char)
            escaped = not char.isspace()
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            result.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    tail = "".join(current).strip()
    if tail:
        result.append(tail)
    return result


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENT}(?:\s*\[\d+\])?"


def net_name(reference):
    """A bit reference as one flat name: escaped identifiers lose the backslash, a bit index is kept."""
    reference = reference.strip()
    match = re.fullmatch(rf"({IDENT})\s*(\[\d+\])?", reference)
    if not match:
        raise NetlistError(f"can't read the net {reference!r}")
    name = match.group(1)
    if name.startswith("\\"):
        name = name[1:]
    return name + (match.group(2) or "")


def parse_module(text):
    """(name, ports as [(name, width or None)], instances as [(cell, instance, {pin: net})], aliases)."""
    body = strip_comments(text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", body, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    items = statements(modules[0])
    header = re.fullmatch(rf"\s*({IDENT})\s*\((.*)\)\s*", items[0], flags=re.S)
    if not header:
        raise NetlistError("can't read the module header")
    name = header.group(1)
    order = [word.strip() for word in header.group(2).split(",") if word.strip()]
    widths, instances, aliases = {}, [], []
    for item in items[1:]:
        words = item.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            match = re.fullmatch(rf"(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*({IDENT})", item)
            if not match:
                raise NetlistError(f"can't read the declaration {item!r}")
            msb, lsb, port = match.groups()
            if msb is not None and int(lsb) != 0:
                raise NetlistError(f"{port}: only buses down to bit 0 are read")
            widths[port] = None if msb is None else int(msb) + 1
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            match = re.fullmatch(rf"assign\s+({BIT})\s*=\s*({BIT}|1'b[01])", item)
            if not match:
                raise NetlistError(f"can't read the assignment {item!r}")
            aliases.append((net_name(match.group(1)), constant_or_net(match.group(2))))
        else:
            match = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", item, flags=re.S)
            if not match:
                raise NetlistError(f"can't read the statement {item!r}")
            cell, instance, connections = match.groups()
            pins = {}
            for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({BIT}|1'b[01])?\s*\)", connections):
                pins[pin] = constant_or_net(net) if net else None
            if not pins and connections.strip():
                raise NetlistError(f"{instance}: can't read the connections")
            instances.append((cell, net_name(instance), pins))
    missing = [port for port in order if port not in widths]
    if missing:
        raise NetlistError(f"ports without a declaration: {', '.join(missing)}")
    return name, [(port, widths[port]) for port in order], instances, aliases


def constant_or_net(text):
    text = text.strip()
    if text in ("1'b0", "1'b1"):
        return {"1'b0": "VGND", "1'b1": "VPWR"}[text]
    return net_name(text)


def port_bits(ports):
    """Each port bit, buses MSB first."""
    bits = []
    for port, width in ports:
        bits += [port] if width is None else [f"{port}[{index}]" for index in range(width - 1, -1, -1)]
    return bits


def spice_node(net, names):
    """A SPICE-safe node name for a net, unique across the subcircuit."""
    if net in ("VPWR", "VGND"):
        return net
    if net not in names:
        node = re.sub(r"[^A-Za-z0-9_]", "_", net)
        while node in names.values() or node in ("VPWR", "VGND"):
            node += "_"
        names[net] = node
    return names[net]


def subcircuit(verilog_text, spice_text):
    """The .subckt text of the module, with its port bits in order."""
    library = cell_pins(spice_text)
    name, ports, instances, aliases = parse_module(verilog_text)
    bits = port_bits(ports)
    root = {}

    def find(net):
        while root.get(net, net) != net:
            net = root[net]
        return net

    for left, right in aliases:
        # a port bit or a supply keeps its own name
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in bits or first in ("VPWR", "VGND"):
            if second in bits or second in ("VPWR", "VGND"):
                raise NetlistError(f"the assignment joins {first} and {second}")
            root[second] = first
        else:
            root[first] = second
    names = {}
    lines = [f".subckt lw_cal_cells VPWR VGND {' '.join(spice_node(bit, names) for bit in bits)}"]
    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"{instance}: the kit's SPICE has no {cell}")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin) is None:
                if pin in pins or pin in OUTPUTS:
                    nodes.append(spice_node(f"{instance}.{pin}", names))
                else:
                    raise NetlistError(f"{instance} ({cell}) leaves pin {pin} out")
            else:
                nodes.append(spice_node(find(pins[pin]), names))
        extra = set(pins) - set(library[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(sorted(extra))}")
        if not library[cell] or all(pin in SUPPLY for pin in library[cell]):
            continue
        lines.append(f"x{spice_node(instance, names)} {' '.join(nodes)} {cell}")
    lines.append(".ends lw_cal_cells")
    return name, bits, "\n".join(lines) + "\n"


def macro_with_cells(macro_text, bits, cells_path, library_path):
    """spice/leanwake.spice with the calibration block replaced by an instance of lw_cal_cells."""
    lines = macro_text.splitlines()
    try:
        start = lines.index("* calibration logic")
        end = lines.index(".ends leanwake")
    except ValueError:
        raise NetlistError("the macro has no '* calibration logic' block before '.ends leanwake'") from None
    nodes = []
    for bit in bits:
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", bit)
        port, index = match.groups()
        if index is None and port in MACRO_NODES:
            nodes.append(MACRO_NODES[port])
        elif index is not None and port in MACRO_BUSES:
            nodes.append(f"{MACRO_BUSES[port]}{index}")
        else:
            raise NetlistError(f"no macro node for lw_cal's port {bit}")
    instance = ["* calibration logic, lw_cal's routed netlist as kit cells",
                f"xcal VDDD VSSD {' '.join(nodes)} lw_cal_cells"]
    tail = [line for line in lines[end + 1:] if not line.startswith(".model lw_cal_")
            and "lw_cal_cosim.vvp" not in line]
    return "\n".join(lines[:start] + instance + lines[end:end + 1] + tail +
                     [f".include {cells_path}", f".include {library_path}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="the flow's structural Verilog (6_final.v)")
    parser.add_argument("library", help="the kit's cell SPICE (sky130_fd_sc_hd.spice)")
    parser.add_argument("out", help="the directory written")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        verilog_text = Path(args.netlist).read_text()
        spice_text = Path(args.library).read_text()
        macro_text = (ROOT / "spice" / "leanwake.spice").read_text()
        harness_text = (ROOT / "benches" / "lib" / "harness.sp").read_text()
        name, bits, text = subcircuit(verilog_text, spice_text)
        if name != "lw_cal":
            raise NetlistError(f"the netlist's module is {name}, not lw_cal")
        cells_path = (out / "lw_cal_cells.spice").resolve()
        macro = macro_with_cells(macro_text, bits, cells_path, Path(args.library).resolve())
        include = ".include $ROOT/spice/leanwake.spice"
        if include not in harness_text:
            raise NetlistError(f"benches/lib/harness.sp has no line {include!r}")
        harness = harness_text.replace(include, f".include {(out / 'leanwake.spice').resolve()}")
    except OSError as error:
        print(f"cells_spice error: can't read {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"cells_spice error: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / "lw_cal_cells.spice").write_text(text)
    (out / "leanwake.spice").write_text(macro)
    (out / "harness.sp").write_text(harness)
    print(f"{text.count(chr(10)) - 2} cells in {out / 'lw_cal_cells.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
