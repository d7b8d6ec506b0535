import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "pll_run"
DatasheetError = datasheet.DatasheetError


def rows():
    return datasheet.read_config(CASES / "config.toml")


def row(name):
    return next(row for row in rows() if row.name == name)


def value(number, where="tt"):
    return datasheet.Value("row", where, number, "", "schematic")


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "pll_run"
    shutil.copytree(RUN, folder)
    return folder


def open_run(folder, partial=False):
    inputs = datasheet.Inputs(partial)
    return datasheet.Run(folder, "pll", inputs, rows()), inputs


# VALUES AND TABLE

def test_known_values():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert len(values) == 11
    assert [v.value for v in values if v.row == "lock"] == [17.2, 82.7, 4.3]
    assert values[9].where == "ss vctrl=1.3 sample 4" and values[9].unit == "fs/mV"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nlock,tt,17.2,ps\n",
    "row,where,value,unit,netlist\nlock,tt,seventeen,ps,schematic\n",
    "row,where,value,unit,netlist\nlock,tt,nan,ps,schematic\n",
    "row,where,value,unit,netlist\nlock,tt,17.2,ps\n",
    "row,where,value,unit,netlist\nlock,,17.2,ps,schematic\n",
    "row,where,value,unit,netlist\nlock,tt,17.2,ps,drawn\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail_even_when_partial(run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        open_run(run_copy, partial=True)


def test_table_joins_rows_by_order():
    run, inputs = open_run(RUN)
    assert list(run.lines) == ["lock", "start", "threshold", "offset_supply", "setup_slack", "power"]
    assert run.lines["threshold"].limit == "at least 500, at most 2500"
    assert run.lines["offset_supply"].status == "missed on the schematic"
    assert inputs.missing == []


def test_table_of_another_configuration_fails(run_copy):
    table = run_copy / "spec" / "table.md"
    table.write_text(table.read_text().replace("Worst setup slack", "Worst hold slack"))
    with pytest.raises(DatasheetError, match="not setup_slack"):
        open_run(run_copy)


def test_garbled_table_fails(run_copy):
    table = run_copy / "spec" / "table.md"
    table.write_text(table.read_text().replace("| met |\n", "|\n", 1))
    with pytest.raises(DatasheetError, match="cells"):
        open_run(run_copy)


# REPORT

@pytest.mark.parametrize("text", ["{\"name\": \"pll\",", "[]", json.dumps({"name": "pll", "version": "1.6c",
                                                                            "figures": {}, "checks": {}})])
def test_garbled_report_fails(run_copy, text):
    (run_copy / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        open_run(run_copy)


def test_report_of_another_run_fails(run_copy):
    report = json.loads((run_copy / "report.json").read_text())
    report["name"] = "vco_core"
    (run_copy / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="not pll"):
        open_run(run_copy)


def test_missing_report_fails_unless_partial(run_copy):
    (run_copy / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        open_run(run_copy)
    run, inputs = open_run(run_copy, partial=True)
    assert run.report is None
    assert any("report.json" in text for text in inputs.missing)


# WORST

@pytest.mark.parametrize("name, numbers, worst", [
    ("lock", [17.2, 82.7, 4.3], 82.7),
    ("start", [693.0, 674.0], 674.0),
    ("threshold", [1000.0, 1516.0, 688.0], 688.0),
    ("threshold", [2450.0, 600.0], 2450.0),
    ("offset_supply", [10.3, -52.2, 24.0], -52.2),
    ("offset_supply", [-20.0, 30.0], 30.0),
])
def test_worst_in_both_orders(name, numbers, worst):
    for order in (numbers, numbers[::-1]):
        assert datasheet.pick_worst(row(name), [value(number) for number in order]).value == worst


def test_worst_keeps_its_point():
    values = [value(82.7, "ss fref=122000000.0"), value(4.3, "ff")]
    for order in (values, values[::-1]):
        assert datasheet.pick_worst(row("lock"), order).where == "ss fref=122000000.0"


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.pick_worst(row("lock"), [])


# FIGURES AND RUNS

def test_log_figures():
    figures = datasheet.read_figures(RUN / "spec" / "loop" / "tt" / "command.log")
    assert figures == {"initial_error_ps": [693.0], "lock_error_ps": [17.2], "power_mw": [12.21]}
    figures = datasheet.read_figures(RUN / "spec" / "pump" / "tt_vctrl_0.9_sample_1" / "run.log")
    assert figures == {"supply_ua": [350.0]}


def test_figure_averages_samples():
    run, inputs = open_run(RUN)
    found, source, count = datasheet.figure_at([run], "pump", "supply_ua", inputs, ("tt vctrl=0.9", "tt"))
    assert found == pytest.approx(353.0) and count == 2 and source is run
    found, _, count = datasheet.figure_at([run], "loop", "power_mw", inputs)
    assert found == pytest.approx(12.21) and count == 1


def test_missing_figure_fails_unless_partial():
    run, inputs = open_run(RUN)
    with pytest.raises(DatasheetError, match="flow.violations, which .*/flow/tt did not print"):
        datasheet.figure_at([run], "flow", "violations", inputs)
    with pytest.raises(DatasheetError, match="figure divider.div_ma at tt"):
        datasheet.figure_at([run], "divider", "div_ma", inputs)
    partial = datasheet.Inputs(partial=True)
    assert datasheet.figure_at([run], "divider", "div_ma", partial) == (None, None, 0)
    assert partial.missing == ["figure divider.div_ma at tt"]


def test_garbled_figure_fails(run_copy):
    log = run_copy / "spec" / "pump" / "tt_vctrl_0.9_sample_2" / "run.log"
    log.write_text(log.read_text().replace("supply_ua = 3.5600000000e+02", "supply_ua = nan"))
    run, inputs = open_run(run_copy)
    with pytest.raises(DatasheetError, match="nan"):
        datasheet.figure_at([run], "pump", "supply_ua", inputs, ("tt vctrl=0.9",))


def test_run_and_netlist_of_a_row():
    run, _ = open_run(RUN)
    where = "ss fref=122000000.0"
    assert datasheet.point_folder(where) == "ss_fref_122000000.0"
    assert datasheet.run_description(run, "loop", "lock_error_ps", where) == "loop bench, settling run"
    assert datasheet.run_description(run, "loop", "lock_error_ps", "ff") == "loop bench, whole transistor loop"
    assert datasheet.run_description(run, "lockwin", "threshold_up_ps", "ff") == "lockwin bench"
    assert datasheet.netlist_of(run, "loop", where, value(82.7)) == "extracted core"
    assert datasheet.pretty_where(where) == "ss, 122 MHz"
    assert datasheet.pretty_where("ss vctrl=1.3 sample 4") == "ss, vctrl 1.3 V, sample 4"


def test_results_table_and_unmet_rows():
    run, inputs = open_run(RUN, partial=True)
    pending = datasheet.read_pending(CASES / "pending")
    results = datasheet.collect_results([run], pending, inputs, {"pll": rows()})
    table = datasheet.row_lines(results)
    assert ("| lock | at most 100 ps | 82.7 ps | ss, 122 MHz | 4.3 to 82.7 (3 values) | loop bench, settling run "
            "| extracted core | met |") in table
    assert "| offset_supply | at least -25, at most 25 fs/mV | **-52.2 fs/mV** | ss, vctrl 1.3 V, sample 4 |" in table
    assert "| setup_slack | at least 0 ns | not measured |" in table
    unmet = datasheet.unmet_lines(results)
    assert "- offset_supply: two of ten samples miss at ss, the worst at -52.2 fs/mV" in unmet
    assert "- setup_slack: the flow script is not built yet" in unmet
    assert inputs.missing == ["values of the rows of pll that were not measured: setup_slack"]


def test_unmeasured_row_fails_unless_partial():
    run, inputs = open_run(RUN)
    with pytest.raises(DatasheetError, match="setup_slack"):
        datasheet.collect_results([run], {}, inputs, {"pll": rows()})


def fail_row_in_report(folder, name):
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": name, "status": "fail", "text": "no value",
                                              "pending": "the deck voids the figure"})
    (folder / "report.json").write_text(json.dumps(report))


def test_voided_row_is_missed(run_copy):
    # setup_slack has a log at tt in the flow bench's folder and no value; once the report fails
    # it, the row was run and missed, and the datasheet needs no --partial for it
    fail_row_in_report(run_copy, "setup_slack")
    run, inputs = open_run(run_copy)
    results = datasheet.collect_results([run], {}, inputs, {"pll": rows()})
    result = next(result for result in results if result.row.name == "setup_slack")
    assert result.voided == ["tt"] and result.status == "missed" and not result.met
    assert "| setup_slack | at least 0 ns | no value | tt |  | flow bench |" in datasheet.row_lines(results)
    assert "- setup_slack: not on the pending list" in datasheet.unmet_lines(results)
    assert inputs.missing == []


def test_voided_row_without_a_log_is_not_measured(run_copy):
    fail_row_in_report(run_copy, "setup_slack")
    (run_copy / "spec" / "flow" / "tt" / "command.log").unlink()
    run, inputs = open_run(run_copy)
    with pytest.raises(DatasheetError, match="not measured: setup_slack"):
        datasheet.collect_results([run], {}, inputs, {"pll": rows()})


def test_points_of_a_row():
    row = datasheet.Row("r", "startup.settle_us", corners=["ss"], at={"temp": [-40]})
    assert datasheet.row_points(row, ["tt"]) == ["ss temp=-40"]
    row = datasheet.Row("r", "push.bank", corners=["ff"], at={"temp": [125], "vdd": [1.71]})
    assert datasheet.row_points(row, []) == ["ff temp=125 vdd=1.71"]
    row = datasheet.Row("r", "loop.lock_error_ps", at={"fref": [122e6, 128e6]})
    assert datasheet.row_points(row, ["ss", "tt"]) == ["ss fref=122000000.0", "ss fref=128000000.0",
                                                       "tt fref=122000000.0", "tt fref=128000000.0"]
    assert datasheet.point_folder(datasheet.row_points(row, ["ss"])[0]) == "ss_fref_122000000.0"


def test_rows_held_by_sources_say_so():
    held = datasheet.Row("divider_count_slow_cold", "divider.count_ok")
    assert datasheet.conditions(held, "ss temp=-40") == ("ss, -40 C, vreg held at 1.35 V by a source, "
                                                          "4.0 GHz sine from a source")
    assert datasheet.conditions(datasheet.Row("lock", "loop.lock_error_ps"), "ss fref=122000000.0") == "ss, 122 MHz"


def test_row_in_two_runs_fails():
    first, inputs = open_run(RUN)
    second, _ = open_run(RUN)
    with pytest.raises(DatasheetError, match="lock is in"):
        datasheet.collect_results([first, second], {}, inputs, {"pll": rows()})


# AREA

def test_known_area():
    library = datasheet.read_netlist(CASES / "area.spice")
    areas = datasheet.block_area("top", library)
    assert areas["MOS"] == pytest.approx(4 * 0.5 + 4 * 1.0)
    assert areas["MIM"] == pytest.approx(2 * 10 * 10 * 2)
    assert areas["resistor"] == pytest.approx(0.35 * 100)
    assert areas["varactor"] == pytest.approx(1 * 0.35 * 20)
    assert areas["MOS capacitor"] == pytest.approx(3 * 10 * 10)
    assert areas["bipolar"] == pytest.approx(2 * 0.68 * 0.68)
    assert datasheet.footprint(areas) == pytest.approx(6 + 400 + 35 + 7 + 2 * 0.4624)


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__res_high_po w=0.35 l=100", "sky130_fd_pr__res_high_po w=0.35", "no l"),
    ("sky130_fd_pr__cap_var_lvt", "sky130_fd_pr__cap_vpp_nokit", "no area is known"),
    (".ends top", "", "no .ends"),
    ("xi1 in out vss inner", "xi1 in out vss outer", "no subcircuit outer"),
    ("w=10 l=10 m=3", "w=ten l=10 m=3", "ten is no parameter"),
    ("w=10 l=10 m=3", "w=10 l=(10 m=3", "cannot evaluate"),
    ("l={scale*0.25}", "l={size*0.25}", "size is no parameter"),
    ("xq vss", "mq vss", "is not read here"),
    ("xdec vss out vss vss", "xdec vss out vss", "3 nodes"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "area.spice").read_text()
    assert old in text
    path = tmp_path / "area.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.block_area("top", datasheet.read_netlist(path))


def test_spice_values():
    scope = datasheet.Scope({"vnom": "1.35"}, {})
    assert datasheet.spice_value("{300*(vnom/1.2-1)}", scope, "test") == pytest.approx(37.5)
    assert datasheet.spice_value("30f", scope, "test") == pytest.approx(30e-15)
    assert datasheet.spice_value("2meg", scope, "test") == pytest.approx(2e6)
    assert datasheet.spice_value("-4.5e-3", scope, "test") == pytest.approx(-4.5e-3)


def test_project_netlists_sum():
    library = {}
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        datasheet.read_netlist(path, library)
    counts = datasheet.top_blocks(library, "pll")
    assert counts["tspc_div2"] == 2 and counts["vco_core"] == 1
    core = datasheet.block_area("vco_core", library)
    assert core["MOS"] > 0 and core["MIM"] > core["MOS"]


# PROJECT FILES AND DOCUMENT

def test_pins_of_the_project():
    table = datasheet.pin_table(ROOT / "circuits" / "pll.spice", ROOT / "rtl" / "pll_logic.sv", ROOT / "doc" / "logic.md")
    assert "| ref | in | 1 | vdd18 |" in table
    assert "| band (band0 to band3) | internal, logic to analog | 4 |" in table
    assert "| bus_read_data | out | 32 |" in table


def test_undescribed_pin_fails(tmp_path):
    netlist = tmp_path / "pll.spice"
    netlist.write_text((ROOT / "circuits" / "pll.spice").read_text().replace("lock_clear phase_wide",
                                                                            "lock_clear phase_wide test_out"))
    with pytest.raises(DatasheetError, match="test_out"):
        datasheet.pin_table(netlist, ROOT / "rtl" / "pll_logic.sv", ROOT / "doc" / "logic.md")


def test_states_and_registers_of_the_project():
    states = datasheet.state_table(ROOT / "rtl" / "pll_sequencer.sv", ROOT / "doc" / "logic.md")
    assert "| START | 1 | 192 | 3.07 |" in states
    registers = datasheet.register_table(ROOT / "rtl" / "pll_registers.sv", ROOT / "doc" / "logic.md")
    assert registers.count("\n") == 5 and "| 2 | status |" in registers


def test_numbers():
    assert datasheet.number(4.4135194) == "4.414"
    assert datasheet.number(19274.6) == "19,275"
    assert datasheet.number(1031.25) == "1031"
    assert datasheet.number(37.0) == "37"
    assert datasheet.number(-52.2) == "-52.2"
    assert datasheet.number(0.0647704) == "0.06477"


def test_missing_runs_fail_unless_partial(tmp_path):
    with pytest.raises(DatasheetError, match="run folder"):
        datasheet.build([tmp_path / "pll"], tmp_path / "vco_core")
    text, inputs = datasheet.build([tmp_path / "pll"], tmp_path / "vco_core", partial=True)
    assert text.startswith("<!-- Generated by doc/datasheet.py")
    assert "## Missing from this datasheet" in text
    assert any("run folder" in missing for missing in inputs.missing)
    assert "{{" not in text


def test_command_fails_without_runs(tmp_path, capsys):
    output = tmp_path / "datasheet.md"
    status = datasheet.main(["--pll", str(tmp_path / "pll"), "--core", str(tmp_path / "core"),
                             "--output", str(output)])
    assert status == 1 and not output.exists()
    assert "run folder" in capsys.readouterr().err


def test_logic_area_and_power_from_the_flow():
    run, _ = open_run(RUN)
    inputs = datasheet.Inputs(partial=True)
    area = datasheet.area_part(ROOT / "circuits", None, [run], inputs)
    assert "| calibration logic |" in area and "**34,260**" in area and "13,704 in 1416 cells" in area
    assert inputs.missing == ["drawn area of the VCO core (report.json of the vco_core run)"]

    results = datasheet.collect_results([run], {}, inputs, {"pll": rows()})
    power = datasheet.power_part([run], results, 1.8, inputs)
    assert "| phase detector and charge pump | pump.supply_ua | vdd18 | 353 uA | 0.6354 |" in power
    assert "mean of 2 mismatch samples" in power
    assert "| calibration logic | flow.power_mw | vdd18 |  | 1.25 |" in power
    assert "| analog total | loop.power_mw | vdd18 |  | **12.21** |" in power
    assert "| IP total |  |  |  | **13.46** |" in power
    assert "figure vco.vco_ma at tt" in inputs.missing


def test_jitter_by_source():
    run, inputs = open_run(RUN)
    noise = datasheet.noise_part([run], inputs)
    assert "| charge pump | model.jitter_pump_ps | 0.4 | 64 |" in noise
    assert "| oscillator devices and tank loss | model.jitter_vco_ps | 0.3 | 36 |" in noise
    assert noise.index("charge pump") < noise.index("oscillator devices")
    assert "| output buffer | model.supply_buffer_ps | 0.712 |" in noise
    assert "**0.647**" in noise and "-111.7 dBc/Hz" in noise


def test_repeated_jitter_fails(run_copy):
    log = run_copy / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "jitter_pump_ps = 0.5\n")
    run, inputs = open_run(run_copy)
    with pytest.raises(DatasheetError, match="jitter_pump_ps"):
        datasheet.noise_part([run], inputs)
