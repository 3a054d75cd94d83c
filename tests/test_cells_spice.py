"""Short tests of the routed netlist's conversion to kit cells (flow/cells_spice.py): a known small netlist,
and netlists or macros it can't read, which must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("cells_spice", ROOT / "flow" / "cells_spice.py")
cells_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells_spice)

LIBRARY = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""


def test_known_netlist():
    name, bits, text = cells_spice.subcircuit((CASES / "cells_small.v").read_text(), LIBRARY)
    lines = text.splitlines()
    assert name == "lw_cal" and bits == ["clk", "d", "dout", "margin[1]", "margin[0]"]
    assert lines[0] == ".subckt lw_cal_cells VPWR VGND clk d dout margin_1_ margin_0_"
    assert lines[1] == "x_1_ d VGND VGND VPWR VPWR _0_ sky130_fd_sc_hd__inv_1"
    # the register's Q takes the port's name through the assignment; bulk pins go to the supplies
    assert lines[2] == "xrun_low_0___DFF_NN0_ clk _0_ margin_1_ VGND VGND VPWR VPWR dout sky130_fd_sc_hd__dfrtn_1"
    # LO, left out of the netlist, floats on a node of its own; the filler has no devices and is dropped
    assert lines[3] == "xtie VGND VGND VPWR VPWR _2_ tie_LO sky130_fd_sc_hd__conb_1"
    assert lines[4] == ".ends lw_cal_cells" and len(lines) == 5


def test_cell_missing_from_the_library_fails():
    with pytest.raises(cells_spice.NetlistError, match="no sky130_fd_sc_hd__conb_1"):
        cells_spice.subcircuit((CASES / "cells_small.v").read_text(), LIBRARY.replace("conb_1", "conb_2"))


def test_input_left_out_fails():
    text = (CASES / "cells_small.v").read_text().replace(".A(d),", "")
    with pytest.raises(cells_spice.NetlistError, match="leaves pin A out"):
        cells_spice.subcircuit(text, LIBRARY)


@pytest.mark.parametrize("broken", ["assign dout = ~d ;", "sky130_fd_sc_hd__inv_1 _3_ .A(d);", ""])
def test_garbled_netlists_fail(broken):
    text = (CASES / "cells_small.v").read_text()
    text = text.replace(" assign dout = \\run_low[0] ;", broken) if broken else text.replace("endmodule", "")
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.subcircuit(text, LIBRARY)


def test_macro_block_replaced():
    macro = "\n".join([".subckt leanwake CLK RST_N", "xsl CLK dec lw_slicer", "* calibration logic",
                       "acal [d_clk] [d_t5_n] lw_cal_logic", ".ends leanwake", "",
                       ".model lw_cal_logic d_cosim simulation=\"ivlng\""])
    text = cells_spice.macro_with_cells(macro, ["clk", "d", "dout", "margin[1]"], Path("/c.spice"), Path("/l.spice"))
    assert "xcal VDDD VSSD CLK dec DOUT MARGIN1 lw_cal_cells" in text
    assert "acal" not in text and "d_cosim" not in text
    assert text.rstrip().endswith(".include /c.spice\n.include /l.spice")


def test_macro_without_the_block_fails():
    with pytest.raises(cells_spice.NetlistError, match="calibration logic"):
        cells_spice.macro_with_cells(".subckt leanwake\n.ends leanwake\n", ["clk"], Path("/c"), Path("/l"))


def test_port_without_a_macro_node_fails():
    macro = "* calibration logic\n.ends leanwake\n"
    with pytest.raises(cells_spice.NetlistError, match="scan_in"):
        cells_spice.macro_with_cells(macro, ["scan_in"], Path("/c"), Path("/l"))
