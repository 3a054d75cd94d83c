"""The null bench's tapped copy of the top level (benches/lib/chain_tap.sp) must wire the macro exactly as
spice/leanwake.spice does, but for its test source between the detector and the bbamp."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(path):
    """{instance name: its nodes and model, continuation lines joined}, inside the file's first .subckt."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"(?ims)^\.subckt .*?\n(.*?)^\.ends", text)[1]
    return {line.split()[0].lower(): " ".join(line.split()[1:]).lower()
            for line in body.split("\n") if line.strip() and not line.startswith("*")}


def test_tapped_copy_matches_the_top_level():
    top = instances(ROOT / "spice/leanwake.spice")
    tap = instances(ROOT / "benches/lib/chain_tap.sp")
    assert tap.pop("etap") == "det_in det_out tap_ctl 0 1"
    assert tap.pop("xbb") == top.pop("xbb").replace("det_out", "det_in", 1)
    assert tap == top


def test_the_check_sees_a_changed_net(tmp_path):
    changed = (ROOT / "benches/lib/chain_tap.sp").read_text().replace("out2 vcm2 CLK", "out1 vcm2 CLK")
    (tmp_path / "tap.sp").write_text(changed)
    assert instances(tmp_path / "tap.sp")["xsl"] != instances(ROOT / "spice/leanwake.spice")["xsl"]
