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
    vctrl = np.loadtxt(run_dir / "vctrl.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.size == 0 or vctrl.size == 0:
        raise SystemExit(f"plots: no phase errors or no vctrl in {run_dir}")
    source = (run_dir / "lock_source.txt").read_text().strip()
    if not source:
        raise SystemExit(f"plots: {run_dir / 'lock_source.txt'} does not name the run")
    t0 = table[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((table[:, 0] - t0) * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(100, color="grey", linewidth=0.8, linestyle="--")
    top.axhline(-100, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, linewidth=0.3)
    keep = vctrl[:, 0] >= t0
    bottom.plot((vctrl[keep, 0] - t0) * 1e6, vctrl[keep, 1])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the first edge pair (us)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(f"Lock from a phase step: {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def core_source(run_dir):
    """Schematic or extracted, from the VCO core in the cells that the run simulated."""
    cells = Path(run_dir) / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"plots: no {cells} to tell where the core came from")
    core = re.search(r"^\.subckt vco_core\b.*?^\.ends", cells.read_text(), re.S | re.M | re.I)
    if not core:
        raise SystemExit(f"plots: {cells} holds no vco_core")
    return "schematic" if re.search(r"^xcross_p\s", core.group(0), re.M | re.I) else "extracted core"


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
    axes.set_title(f"Tuning curves, 16 bands, {core_source(run_dir)}, tt", fontsize=10)
    axes.legend(fontsize=6, ncol=4, title="band", title_fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(result, free_f, free_running, out, where, source):
    """Closed-loop phase noise by source, with the free-running oscillator's own terms dashed."""
    figure, axes = plt.subplots(figsize=(6, 4.2))
    axes.semilogx(result.f, result.l_out, color="black", linewidth=1.6, label="total, closed loop")
    for name, curve in result.l_sources.items():
        axes.semilogx(result.f, curve, linewidth=0.9, label=name.replace("_", " "))
    for name, curve in free_running.items():
        axes.semilogx(free_f, curve, linewidth=0.8, linestyle="--", label=f"{name.replace('_', ' ')}, free running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(max(-180, float(np.min(result.l_out)) - 40), float(np.max(result.l_out)) + 30)
    axes.set_title(f"Phase noise by source, model estimate from blocks ({source}), {where}\n"
                   f"{result.jitter * 1e12:.3f} ps rms from 10 kHz to 40 MHz", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


USAGE = "usage: python3 -m model.plots lock|tuning RUN_DIR OUT.png"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        raise SystemExit(USAGE)
    {"lock": lock, "tuning": tuning}[argv[0]](argv[1], argv[2])


if __name__ == "__main__":
    main()
