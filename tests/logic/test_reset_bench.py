import shutil

import pytest

from model import logic_bench


def copy_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.ROOT / "rtl", rtl)
    return rtl


def test_the_logic_has_no_unknown_output(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_an_output_register_without_reset_is_found(tmp_path):
    rtl = copy_rtl(tmp_path)
    sequencer = rtl / "pll_sequencer.sv"
    text = sequencer.read_text()
    line = "      band          <= BAND_MID;\n"
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    assert logic_bench.reset_test(tmp_path, rtl) == 1


def test_a_logic_that_does_not_compile_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "pll_logic.sv").write_text("module pll_logic (\n")
    with pytest.raises(SystemExit):
        logic_bench.reset_test(tmp_path, rtl)
