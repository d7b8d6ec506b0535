import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import cold_start
from model.loop_model import VcoTable, design_params
from tests.logic.tracking import BankSlew, Drift
from tests.logic.variants import BandAmplitudeVco, SaturatingVco

ROOT = cold_start.ROOT
RESET_BENCH = ROOT / "tests/logic/reset_tb.sv"

SWEEP = np.arange(122e6, 128e6 + 1, 0.25e6)
OUTSIDE_FREF = 110e6          # 3.52 GHz, below the lowest band
AMPLITUDE_SLOPE = 0.04        # share of the amplitude lost a band code in the trim-shift case
SHIFT_STEPS = 2

# BAND TRACKING
# A drift of 40 MHz moves vctrl by about 0.36 V at the design gain, past a window edge from a
# lock near 0.9 V. The top and bottom bands lock at 3.676 and 4.400 GHz, and the bottom band
# needs more drift because its lock lies lower in the window.
TRACK_WINDOW = (1.20, 1.18, 0.60, 0.62)
TRACK_RAMP = 60e-6
# The extracted tank at tt, band 7, trim 8 and 0.9 V: 4.1057, 4.0892 and 4.0592 GHz at -40, 27 and 125 C.
DESIGN_DRIFT = Drift([-40, 27, 125], [16.5e6, 0.0, -30.0e6])
TRACK_CASES = [
    ("track_band_up", 125e6, 40e6, 1, {}),
    ("track_band_down", 125e6, -40e6, -1, {}),
    ("track_top_band", 3.676e9 / 32, 40e6, 0, {"limit": True}),
    ("track_bottom_band", 4.400e9 / 32, -70e6, 0, {"limit": True}),
    ("track_disabled", 125e6, -40e6, 0, {"disabled": True}),
]


def saturating_params(fref):
    params = design_params(fref)
    return dataclasses.replace(params, vco=SaturatingVco(params.vco))


def first_trim(vco, band, start):
    """The code that the trim rule ends on: down from start to the first amp_low, then back one."""
    code = start
    while code > 0 and not vco.amp_low(band, code - 1):
        code -= 1
    return code


def shifted_params(fref):
    """Trim moves the chosen band down by two band steps between the search and the recount.

    The table's own trim_ref is the TRIM0 code, so the search sees the bands as tabulated. The
    amplitude falls with the band code, so TRIM ends on a higher code than TRIM0 did, and the
    shift per code is set so that this change lowers the chosen band by two steps.
    """
    params = design_params(fref)
    base = params.vco
    trim0 = first_trim(base, 8, 31)
    target = params.n * fref
    bands = [base.frequency(band, trim0, 0.9) - base.trim_shift[trim0] for band in range(16)]
    chosen = int(np.argmin([abs(f - target) for f in bands]))
    probe = BandAmplitudeVco(base, np.zeros(32), trim0, AMPLITUDE_SLOPE)
    final = first_trim(probe, chosen, min(trim0 + 4, 31))
    if final == trim0:
        raise SystemExit(f"logic: the trim-shift case does not move the trim at {fref / 1e6:.2f} MHz")
    step = bands[chosen] - bands[chosen + 1] if chosen < 15 else bands[chosen - 1] - bands[chosen]
    per_code = SHIFT_STEPS * step / (final - trim0)
    trim_shift = -per_code * (np.arange(32) - trim0)
    vco = BandAmplitudeVco(base, trim_shift, trim0, AMPLITUDE_SLOPE)
    return dataclasses.replace(params, vco=vco)


def amplitude_params(fref, trip):
    params = design_params(fref)
    base = params.vco
    vco = VcoTable(base.vctrl, base.f, base.trim_ref, base.trim_shift, base.amplitude, trip)
    return dataclasses.replace(params, vco=vco)


# CASES
def cases():
    specs = []
    for fref in (122e6, 125e6, 128e6):
        specs.append({"name": f"lock_{fref / 1e6:.0f}mhz", "kind": "lock", "params": design_params(fref)})
    specs.append({"name": "outside_every_band", "kind": "calibration_fails", "params": design_params(OUTSIDE_FREF),
                  "fails_after": "SEARCH"})
    specs.append({"name": "disturbance_step", "kind": "disturbance", "params": saturating_params(125e6),
                  "step_hz": -150e6})
    specs.append({"name": "railed_beyond_band", "kind": "railed", "params": saturating_params(125e6),
                  "beyond": 0.001, "ramp_s": 4e-6, "wait_s": 40e-6})
    specs.append({"name": "pump_disabled", "kind": "pump_disabled", "params": design_params(125e6)})
    specs.append({"name": "trim_shift_two_steps", "kind": "lock", "params": shifted_params(122e6)})
    specs.append({"name": "amp_low_never", "kind": "lock", "params": amplitude_params(125e6, 0.01),
                  "trim": 0})
    specs.append({"name": "amp_low_at_top", "kind": "calibration_fails", "params": amplitude_params(125e6, 10.0),
                  "fails_after": "TRIM0"})
    specs.append({"name": "reset_mid_search", "kind": "reset_mid_search", "params": design_params(125e6)})
    specs.append({"name": "manual_overrides", "kind": "manual", "params": design_params(125e6),
                  "band": 7, "trim": 14})
    for stop in (5e-6, 30e-6):
        specs.append({"name": f"oscillator_stop_{stop * 1e6:.0f}us", "kind": "oscillator_stop",
                      "params": design_params(125e6), "stop_s": stop})
    specs.append({"name": "override_mid_search", "kind": "override_mid_search", "params": design_params(125e6),
                  "band": 8, "trim": 14, "new_band": 3, "new_trim": 30, "write_at_s": 1e-6})
    specs.append({"name": "amp_low_while_locked", "kind": "amp_low_locked", "params": design_params(125e6),
                  "high_s": 2e-6})
    for name, fref, drift, change, options in TRACK_CASES:
        specs.append({"name": name, "kind": "track", "params": design_params(fref), "slew": BankSlew.design(),
                      "window": TRACK_WINDOW, "drift_hz": drift, "ramp_s": TRACK_RAMP, "band_change": change,
                      **options})
    for start, end in ((-40, 125), (125, -40)):
        specs.append({"name": f"temperature_ramp_{start:+d}", "kind": "temperature_ramp",
                      "params": saturating_params(125e6), "drift": DESIGN_DRIFT, "slew": BankSlew.design(),
                      "window": TRACK_WINDOW, "t_from": start, "t_to": end, "ramp_s": 60e-6, "hold_s": 5e-6})
    for fref in SWEEP:
        specs.append({"name": f"sweep_{fref / 1e6:.2f}mhz", "kind": "lock", "params": design_params(fref)})
    return specs


# RESET TEST
def reset_test(folder, rtl=ROOT / "rtl", design=None):
    """Icarus run of the reset testbench; returns the count of outputs with an x or z bit.

    design, when given, replaces the RTL in rtl by its sources and defines.
    """
    cold_start.check_tools()
    image = folder / "reset_tb.vvp"
    if design is None:
        sources = [str(Path(rtl) / name) for name in cold_start.RTL]
        defines = []
    else:
        sources = [str(source) for source in design.sources]
        defines = [f"-D{name}={value}" for name, value in design.defines]
    sources.append(str(RESET_BENCH))
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), "-s", "reset_tb", *sources],
                              capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SystemExit(f"logic: the reset testbench did not compile, see {folder / 'reset_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    match = re.search(r"^unknown_outputs = (\d+)$", ran.stdout, re.M)
    if ran.returncode != 0 or match is None:
        raise SystemExit(f"logic: the reset testbench did not finish, see {folder / 'reset.log'}")
    for line in ran.stdout.splitlines():
        if line.startswith("output ") and line.endswith("unknown"):
            print(f"reset: {line}")
    return int(match.group(1))


# GATE LEVEL
def gate_design(netlist, cells, defines, output_delay_ps):
    """The netlist after its cell models, with the harness settings of a gate-level run.

    The harness reads the state from the status register, because a netlist keeps no sequencer,
    and reads the outputs output_delay_ps after each rising edge of the clock.
    """
    for path in (netlist, *cells):
        if not Path(path).is_file():
            raise SystemExit(f"logic: {path} does not exist")
    if not cells:
        raise SystemExit("logic: a netlist needs its cell models (--cells)")
    if output_delay_ps < 1:
        raise SystemExit("logic: the outputs of a netlist are read at least 1 ps after the clock")
    pairs = tuple(tuple(define.split("=", 1)) if "=" in define else (define, 1) for define in defines)
    env = (("LOGIC_STATE_SOURCE", "status"), ("LOGIC_OUTPUT_DELAY_PS", str(output_delay_ps)))
    sources = tuple(Path(path).resolve() for path in (*cells, netlist))
    return cold_start.Design(sources, pairs, env)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.logic_bench",
                                     description="cocotb bench of the logic around the loop model, and its reset test")
    parser.add_argument("--cases", default="", help="run only these cases, comma separated")
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of pll_logic to run in place of the RTL")
    parser.add_argument("--cells", type=Path, action="append", default=[],
                        help="cell models compiled with the netlist, repeated for each file")
    parser.add_argument("--define", action="append", default=[], help="NAME or NAME=VALUE for Icarus")
    parser.add_argument("--output-delay-ps", type=int, default=1,
                        help="clock-to-output delay of the netlist's flops, after which the outputs are read")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = cold_start.cpu_seconds()

    if (args.cells or args.define) and not args.netlist:
        raise SystemExit("logic: --cells and --define go with --netlist")
    design = gate_design(args.netlist, args.cells, args.define, args.output_delay_ps) if args.netlist else None
    unknown = reset_test(folder, design=design)

    build_dir = folder / "sim_build"
    design = design or cold_start.RTL_DESIGN
    cold_start.build(build_dir, design=design)
    specs = cases()
    if args.cases:
        wanted = args.cases.split(",")
        missing = set(wanted) - {spec["name"] for spec in specs}
        if missing:
            raise SystemExit(f"logic: no such case {sorted(missing)}")
        specs = [spec for spec in specs if spec["name"] in wanted]
    # Two simulators share the cases, interleaved so that the long ones split evenly.
    groups = {folder / "group_a": specs[0::2], folder / "group_b": specs[1::2]}
    records = cold_start.simulate(groups, build_dir, design)
    order = {spec["name"]: index for index, spec in enumerate(specs)}
    records.sort(key=lambda record: order[record["name"]])

    failures = 0
    for record in records:
        figures = " ".join(f"{key}={value}" for key, value in record["figures"].items()
                           if not key.startswith("t_"))
        if record["failures"]:
            failures += 1
            print(f"case {record['name']}: FAIL {'; '.join(record['failures'])} {figures}".rstrip())
        else:
            print(f"case {record['name']}: pass {figures}".rstrip())
    print(f"failures = {failures}")

    # The railed case stands alone too, because it covers the stored-difference rule of the lock detector.
    railed = [record for record in records if record["name"] == "railed_beyond_band"]
    if railed:
        print(f"railed_failures = {int(bool(railed[0]['failures']))}")
    # The temperature ramps stand alone too, because a fault in band tracking shows as a loss of lock there.
    ramps = [record for record in records if record["name"].startswith("temperature_ramp")]
    if ramps and all("unlocked_cycles" in record["figures"] for record in ramps):
        print(f"temperature_hold_cycles = {sum(record['figures']['unlocked_cycles'] for record in ramps)}")
    print(f"cases = {len(records)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cold_start.cpu_seconds() - started:.1f}")
    if any(record["failures"] and record["failures"][0].startswith("not run") for record in records):
        sys.exit("logic: a simulation did not run")


if __name__ == "__main__":
    main()
