import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout/merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

EXTRACTED = """* extracted
.subckt vco_core vco_p vco_n bias drive0 vss
X0 bank0_p drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35
X1 bank0_p drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35
X2 bank0_n drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35
X3 vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.15
X4 tail vco_n vco_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=4.6
+ as=0.2 ps=1.2 w=2 l=0.15
X5 vco_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
X6 bank0_p vco_p sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
C0 vco_p vss 12.5f
.ends
"""


def test_parallel_devices_merge_into_m():
    merged, before, after = merge_parallel.merge(EXTRACTED)
    assert (before, after) == (7, 5)
    lines = merged.splitlines()
    varactor = [line for line in lines if line.startswith("X0 ")]
    assert varactor == ["X0 bank0_p drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=2"]
    assert any(line.startswith("X2 bank0_n") and line.endswith("m=1") for line in lines)
    pair = [line for line in lines if line.startswith("X3 ")][0]
    # both fingers are written with tail first, so each net keeps its own junction area
    assert pair.startswith("X3 tail vco_n vco_p vss")
    assert "m=2" in pair and "ad=0.55" in pair and "as=0.25" in pair and "pd=4.9" in pair and "ps=1.9" in pair
    assert not any(line.startswith("X4 ") for line in lines)
    # a MIM's plates are not interchangeable
    assert any(line.startswith("X5 ") for line in lines) and any(line.startswith("X6 ") for line in lines)
    assert "C0 vco_p vss 12.5f" in lines


def test_no_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge_parallel.py", str(source), str(tmp_path / "out.spice"), "10"])


def test_too_many_devices_fail(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(EXTRACTED)
    merge_parallel.main(["merge_parallel.py", str(source), str(tmp_path / "out.spice"), "5"])
    assert (tmp_path / "out.spice").is_file()
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge_parallel.py", str(source), str(tmp_path / "out.spice"), "4"])
