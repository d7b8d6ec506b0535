import csv
import json
import pickle
import time
import traceback
from pathlib import Path

import cocotb

from tests.logic.cases import CASES

TRACE_FIELDS = ["time_us", "state", "band", "trim", "locked", "preset", "vctrl_v", "f_osc_hz", "phase_error_ps"]


def write_trace(loop, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TRACE_FIELDS)
        writer.writeheader()
        for row in loop.trace:
            writer.writerow(row)


@cocotb.test()
async def run_cases(dut):
    folder = Path.cwd()
    specs = pickle.loads((folder / "cases.pkl").read_bytes())

    # one line a case as soon as it ends, so a crash leaves the cases before it
    with open(folder / "results.jsonl", "w") as out:
        for spec in specs:
            started = time.process_time()
            loop = None
            try:
                result, loop = await CASES[spec["kind"]](dut, spec)
                failures, figures = result.failures, result.figures
            except Exception as error:
                failures = [f"{type(error).__name__}: {error}"]
                figures = {}
                dut._log.error(traceback.format_exc())
            if loop is not None and spec.get("trace"):
                write_trace(loop, folder / spec["trace"])
                figures["t_enable_s"] = loop.t_enable
                figures["t_locked_s"] = loop.t_locked
                figures["t_release_s"] = loop.t_release
                figures["t_last_error_s"] = loop.last_large_error()
            record = {"name": spec["name"], "failures": failures, "figures": figures,
                      "cpu_s": round(time.process_time() - started, 2)}
            out.write(json.dumps(record) + "\n")
            out.flush()
