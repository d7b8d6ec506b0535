import os
import subprocess
from pathlib import Path

import pytest
from cocotb.types import LogicArray

from model import cold_start, logic_bench
from tests.logic.closed_loop import CONTROL, STATUS, ClosedLoop, harness_settings

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


class FakeSignal:
    def __init__(self, value):
        self.value = value


class FakeLogic:
    def __init__(self, word):
        self.bus_read_data = FakeSignal(word)


def status_loop(word, sampled=STATUS, state=0):
    loop = ClosedLoop(FakeLogic(word), None)
    loop.status_state = True
    loop.sampled_address = sampled
    loop.state = state
    return loop


# STATE FROM THE STATUS WORD
def test_the_state_is_the_low_nibble_of_the_status_word():
    # locked and cal_fail sit in bits 8 and 9 and must not leak into the code
    assert status_loop(LogicArray.from_unsigned(0x107, 32))._read_state() == 7
    assert status_loop(LogicArray.from_unsigned(0x208, 32))._read_state() == 8
    assert status_loop(LogicArray.from_unsigned(0x003, 32))._read_state() == 3


def test_a_cycle_on_another_address_keeps_the_last_state():
    loop = status_loop(LogicArray.from_unsigned(0x1, 32), sampled=CONTROL, state=5)
    assert loop._read_state() == 5


def test_an_unknown_status_word_is_an_invalid_state():
    assert status_loop(LogicArray("X" * 32))._read_state() == -1


# HARNESS SETTINGS
def test_the_rtl_run_reads_the_sequencer_with_no_delay():
    assert harness_settings({}) == ("sequencer", 0)


def test_a_gate_level_run_reads_the_status_register_later():
    assert harness_settings({"LOGIC_STATE_SOURCE": "status", "LOGIC_OUTPUT_DELAY_PS": "3"}) == ("status", 3)


@pytest.mark.parametrize("environ", [{"LOGIC_STATE_SOURCE": "registers"}, {"LOGIC_OUTPUT_DELAY_PS": "one"},
                                     {"LOGIC_OUTPUT_DELAY_PS": "-1"}])
def test_a_garbled_setting_is_refused(environ):
    with pytest.raises(ValueError):
        harness_settings(environ)


# GATE DESIGN
def test_the_gate_design_puts_the_cells_first(tmp_path):
    netlist = tmp_path / "pll_logic.v"
    netlist.write_text("module pll_logic; endmodule\n")
    cells = CELLS / "verilog/primitives.v"
    design = logic_bench.gate_design(netlist, [cells], ["FUNCTIONAL", "UNIT_DELAY=#0.001"], 2)
    assert design.sources == (cells.resolve(), netlist.resolve())
    assert design.defines == (("FUNCTIONAL", 1), ("UNIT_DELAY", "#0.001"))
    assert dict(design.env) == {"LOGIC_STATE_SOURCE": "status", "LOGIC_OUTPUT_DELAY_PS": "2"}


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic_bench.gate_design(tmp_path / "none.v", [CELLS / "verilog/primitives.v"], [], 1)


def test_a_netlist_without_cell_models_fails(tmp_path):
    netlist = tmp_path / "pll_logic.v"
    netlist.write_text("module pll_logic; endmodule\n")
    with pytest.raises(SystemExit):
        logic_bench.gate_design(netlist, [], [], 1)


def test_outputs_read_on_the_clock_edge_are_refused(tmp_path):
    netlist = tmp_path / "pll_logic.v"
    netlist.write_text("module pll_logic; endmodule\n")
    with pytest.raises(SystemExit):
        logic_bench.gate_design(netlist, [CELLS / "verilog/primitives.v"], [], 0)


# RESET TEST ON GATES
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    liberty = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    rtl = " ".join(str(cold_start.ROOT / "rtl" / name) for name in cold_start.RTL)
    path = folder / "pll_logic.v"
    script = (f"read_liberty -lib {liberty}; read_slang {rtl}; synth -flatten -top pll_logic; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              f"hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
              f"opt_clean -purge; write_verilog -noattr {path}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, cwd=folder)
    return path


def gate_reset(tmp_path, netlist, unit_delay):
    cells = [CELLS / "verilog/primitives.v", CELLS / "verilog/sky130_fd_sc_hd.v"]
    design = logic_bench.gate_design(netlist, cells, ["FUNCTIONAL", f"UNIT_DELAY={unit_delay}"], 1)
    return logic_bench.reset_test(tmp_path, design=design)


def test_the_netlist_has_no_unknown_output(tmp_path, netlist):
    assert gate_reset(tmp_path, netlist, "#0.001") == 0


def test_a_nanosecond_flop_delay_leaves_every_output_unknown_1_ns_into_reset(tmp_path, netlist):
    # the reset passes reset_sync's flop and then the output flop, 2 ns with this delay
    assert gate_reset(tmp_path, netlist, "#1") == 12
