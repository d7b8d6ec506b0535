import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import raw


def lock(run_dir, out):
    run_dir = Path(run_dir)
    table = np.loadtxt(run_dir / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.size == 0:
        raise SystemExit(f"plots: no phase errors in {run_dir}")
    data = raw.read(run_dir / "loop.raw", ["v(vctrl)"])
    t0 = table[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((table[:, 0] - t0) * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(100, color="grey", linewidth=0.8, linestyle="--")
    top.axhline(-100, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, linewidth=0.3)
    keep = data["time"] >= t0
    bottom.plot((data["time"][keep] - t0) * 1e6, data["v(vctrl)"][keep])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after release (us)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Lock from a phase step, whole loop on transistors (schematic), tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning(run_dir, out):
    """Reads the lines 'fVV_bNN_ghz = F' (vctrl VV tenths of a volt) that the vco bench prints."""
    log = Path(run_dir) / "run.log"
    pattern = re.compile(r"^f(\d\d)_b(\d+)_ghz\s*=\s*([-+0-9.eE]+)", re.M)
    points = {}
    for vctrl, band, value in pattern.findall(log.read_text(errors="replace")):
        points.setdefault(int(band), []).append((int(vctrl) / 10, float(value)))
    if not points:
        raise SystemExit(f"plots: no band frequencies in {log}")

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band in sorted(points):
        curve = sorted(points[band])
        axes.plot([p[0] for p in curve], [p[1] for p in curve], ".-", label=str(band))
    axes.axhspan(3.90, 4.10, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, 16 bands, schematic, tt", fontsize=10)
    axes.legend(fontsize=6, ncol=4, title="band", title_fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


USAGE = "usage: python3 -m model.plots lock|tuning RUN_DIR OUT.png"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        raise SystemExit(USAGE)
    {"lock": lock, "tuning": tuning}[argv[0]](argv[1], argv[2])


if __name__ == "__main__":
    main()
