import argparse
import csv
import dataclasses
import json
import math
import os
import pickle
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model.loop_model import design_params

ROOT = Path(__file__).resolve().parent.parent
RTL = ["reset_sync.sv", "sync2.sv", "gray_counter.sv", "pll_registers.sv", "pll_sequencer.sv", "pll_logic.sv"]
TOP = "pll_logic"
TEST_MODULE = "tests.logic.cocotb_cases"
TABLE_STEP = 5e-9          # grid of a start-up waveform that cannot be pickled
T_STOP = 80e-6


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    """What Icarus compiles as pll_logic, and the settings that the cases' harness reads."""

    sources: tuple
    defines: tuple = ()       # (name, value) pairs
    env: tuple = ()           # (name, value) pairs for the simulator's environment


RTL_DESIGN = Design(tuple(ROOT / "rtl" / name for name in RTL))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")


# SIMULATION
def build(build_dir, always=True, design=RTL_DESIGN):
    """Compile the logic for Icarus under cocotb; returns the runner."""
    from cocotb_tools.runner import get_runner

    check_tools()
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=list(design.sources), defines=dict(design.defines), hdl_toplevel=TOP,
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=always,
                 log_file=Path(build_dir) / "build.log")
    return runner


def _simulate(folder, build_dir, design):
    # the runner hands sys.path to the simulator, which must find the test module from its own folder
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # the runner only tests what it built, so each process builds again and finds the image current
    runner = build(build_dir, always=False, design=design)
    runner.test(hdl_toplevel=TOP, test_module=TEST_MODULE, build_dir=build_dir, test_dir=folder,
                results_xml=str(Path(folder) / "results.xml"), log_file=Path(folder) / "sim.log",
                extra_env=dict(design.env))


def simulate(groups, build_dir, design=RTL_DESIGN):
    """Run each group of cases in its own simulator, two at a time; returns every case's record.

    groups maps a folder to its list of case specifications. A case with no record, because its
    simulator stopped or never ran, comes back with a failure.
    """
    for folder, specs in groups.items():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "results.jsonl").unlink(missing_ok=True)
        (folder / "cases.pkl").write_bytes(pickle.dumps(specs))
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {folder: pool.submit(_simulate, folder, build_dir, design) for folder in groups}
        errors = {}
        for folder, job in jobs.items():
            try:
                job.result()
            except Exception as error:
                errors[folder] = f"{type(error).__name__}: {error}"
    records = []
    for folder, specs in groups.items():
        path = folder / "results.jsonl"
        done = {}
        if path.exists():
            for line in path.read_text().splitlines():
                record = json.loads(line)
                done[record["name"]] = record
        for spec in specs:
            if spec["name"] in done:
                records.append(done[spec["name"]])
            else:
                reason = errors.get(folder, "the simulator ended before this case")
                records.append({"name": spec["name"], "failures": [f"not run: {reason}, see {folder}/sim.log"],
                                "figures": {}, "cpu_s": 0.0})
    return records


def picklable(waveform, t_stop):
    """The waveform itself when it pickles, else a table of it on a fine grid."""
    if waveform is None:
        return None
    try:
        pickle.dumps(waveform)
        return waveform
    except (pickle.PicklingError, AttributeError, TypeError):
        from tests.logic.waveforms import Table
        times = np.arange(0.0, t_stop + TABLE_STEP, TABLE_STEP)
        return Table(times, [waveform(t) for t in times])


# COLD START
def run(params, fref, folder, f_offset=None, t_stop=T_STOP, comparator_delay=136e-9, build_dir=None,
        window_threshold=1e-9):
    """A cold start of the logic on the loop model from the enable write.

    f_offset is a frequency offset of the oscillator in Hz, a number or a callable of the time
    since enable. window_threshold is the phase error that sets the lock_window cell. Returns
    lock_time_us, the trace file and the CPU seconds of the run.
    """
    started = cpu_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir) if build_dir else folder / "sim_build"
    params = dataclasses.replace(params, fref=fref)
    build(build_dir)
    spec = {"name": "cold_start", "kind": "cold_start", "params": params, "trace": "cold_start_trace.csv",
            "f_offset": picklable(f_offset, t_stop), "t_stop": t_stop, "comparator_delay": comparator_delay,
            "window_threshold": window_threshold}
    record, = simulate({folder / "cold_start": [spec]}, build_dir)
    figures = record["figures"]
    trace = folder / "cold_start" / spec["trace"]
    # a run that ends without lock still has its trace; one that stopped early has none
    if "t_enable_s" not in figures:
        raise SimulationError(f"cold start at {fref / 1e6:.2f} MHz: {'; '.join(record['failures'])}")
    return {"lock_time_us": figures.get("lock_time_us", math.inf), "locked": not record["failures"],
            "failures": record["failures"], "band": figures.get("band"), "trim": figures.get("trim"),
            "trace": str(trace), "cpu_s": round(cpu_seconds() - started, 2)}


# PLOT
STATE_ORDER = ["OFF", "START", "TRIM0", "SEARCH", "TRIM", "RECOUNT", "SETTLE", "LOCKED", "FAIL"]


def plot(trace_csv, out_png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(trace_csv, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{trace_csv} holds no trace rows")
    time_us = np.array([float(row["time_us"]) for row in rows])
    time_us -= time_us[0]
    state = np.array([STATE_ORDER.index(row["state"]) for row in rows])
    f_ghz = np.array([float(row["f_osc_hz"]) for row in rows]) / 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, dpi=100,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    top.step(time_us, state, where="post", color="tab:blue")
    top.set_yticks(range(len(STATE_ORDER)), STATE_ORDER, fontsize=7)
    top.set_ylabel("state")
    top.grid(alpha=0.3)
    bottom.step(time_us, f_ghz, where="post", color="tab:red", lw=1)
    bottom.set_ylabel("oscillator (GHz)")
    bottom.set_xlabel("time from the first trace row (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.cold_start",
                                     description="cold start of the logic on the loop model at its design values")
    parser.add_argument("--fref", type=float, default=125e6)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/cold_start"))
    parser.add_argument("--plot", help="PNG of the states and the oscillator frequency")
    args = parser.parse_args(argv)
    result = run(design_params(args.fref), args.fref, args.folder)
    for key in ("lock_time_us", "band", "trim", "cpu_s"):
        print(f"{key} = {result[key]}")
    if args.plot:
        plot(result["trace"], args.plot)
    if not result["locked"]:
        raise SystemExit(f"cold start: {'; '.join(result['failures'])}")


if __name__ == "__main__":
    main()
