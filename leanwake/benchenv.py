"""What signoff hands a command bench: its run folder, the corner's model header, the cells' netlist and
the supply."""

import os
from pathlib import Path


def read(environ=os.environ):
    """(folder, header, netlist, vdd); a missing or non-numeric variable raises KeyError or ValueError."""
    return (Path(environ["SIGNOFF_DIR"]), environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
            float(environ["SIGNOFF_VDD"]))
