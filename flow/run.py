import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.figures import CORNERS, DESIGN, FigureError, collect  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"


def run(command, log, **options):
    """Run a step with its output in log, and stop the script when it fails."""
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FigureError(f"{Path(command[0]).name} failed with status {result.returncode}, "
                          f"see {log.relative_to(ROOT)}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    cores = parser.parse_args().cores

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FigureError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]
    started = time.monotonic()

    # FRESH RUN FOLDER
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)

    # FLOW
    run(make + [f"NUM_CORES={cores}"], WORK / "flow.log")

    # CORNER LIBERTY AS THE FLOW READ IT
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                             capture_output=True, text=True, check=True).stdout
    liberty = dict(line.split(": ", 1) for line in printed.splitlines() if ": " in line)
    if any(not liberty.get(name, "").strip() for name in names):
        raise FigureError(f"no Liberty files from the flow's configuration: {printed.strip()!r}")

    # TIMING ONE CORNER AT A TIME, AND THE ROUTED CHECKS
    results = WORK / "results" / DESIGN
    environment = dict(os.environ, TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "pll_logic.sdc"))
    openroad = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1"]
    for corner, name in zip(CORNERS, names):
        run(openroad + [str(FLOW / "corner_timing.tcl")], WORK / "timing" / f"{corner}.log",
            env=dict(environment, TIMING_LIBERTY=liberty[name].strip()), cwd=WORK / "timing")
    run(openroad + [str(FLOW / "routed_checks.tcl")], WORK / "timing" / "routed_checks.log",
        env=environment, cwd=WORK / "timing")

    # FIGURES
    figures, corners = collect(WORK)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"worst setup at {corners['setup']}, worst hold at {corners['hold']}")
    print(f"power_mw is report_power at the {corners['power']} corner, with OpenSTA's default "
          f"activity on the constrained clocks")
    print(f"cores = {cores}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
