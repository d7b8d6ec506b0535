"""Stand-in for the sign-off DRC of the drawn core while Magic marks the kit's own lvt varactors."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/vco_core.gds"
RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def lvt_varactor_fingers():
    text = (ROOT / "circuits/vco_core.spice").read_text()
    counts = re.findall(r"^x\S+\s.*sky130_fd_pr__cap_var_lvt\s.*\bm=(\d+)", text, re.M)
    return sum(int(count) for count in counts)


def test_only_the_lvt_varactor_gates_are_marked(tmp_path):
    assert GDS.is_file(), "build/layout/vco_core.gds is missing: run make layout"
    report = tmp_path / "drc.txt"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(RC), str(ROOT / "layout/drc_report.tcl"), str(report)],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr[-2000:]
    assert report.is_file(), result.stdout[-2000:]
    counts = {}
    for line in report.read_text().splitlines():
        rule, count, _ = line.split("\t", 2)
        counts[rule] = counts.get(rule, 0) + int(count)
    fingers = lvt_varactor_fingers()
    assert fingers == 660
    assert counts == {"licon.16": fingers}
