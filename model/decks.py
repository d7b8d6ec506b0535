import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import measure, raw

ROOT = Path(__file__).resolve().parent.parent
N_DIV = 32
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The oscillator decks leave out the phase detector, pump and CMOS dividers, which cost two thirds
# of their CPU time and do not load the tank.
OSCILLATOR_DROPS = {"pfd", "lock_window", "vctrl_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime"}

# One thread a run, and the kit's model cards need HSPICE compatibility.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

MAX_STEP = 5e-12         # 50 steps an oscillator cycle
T_OSC = 8e-9             # each calibration run of the oscillator
T_READ = 4e-9            # frequency and detector margin are read from here to the end


class Corner:
    def __init__(self):
        env = os.environ
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.fref = float(env["SIGNOFF_FREF"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set; run through signoff sim or signoff run")
        self.tref = 1.0 / self.fref
        self.source = netlist_source(self.netlist)


def netlist_source(netlist):
    """What the VCO core of the simulated netlist comes from: its schematic keeps the device names."""
    text = Path(netlist).read_text()
    core = re.search(r"^\.subckt vco_core\b.*?^\.ends", text, re.S | re.M | re.I)
    if not core:
        raise SystemExit(f"{netlist} holds no vco_core")
    if re.search(r"^xcross_p\s", core.group(0), re.M | re.I):
        return "schematic"
    return "extracted VCO core, other blocks schematic"


# DECK PIECES
def kit_cell(name):
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise SystemExit(f"kit cell {name} not found in {KIT_CELLS}")
    return match.group(0)


def top_level(drops=(), extra=()):
    """circuits/pll.spice with the instances of the dropped blocks taken out and extra lines put in.

    Wire capacitors left on a net that nothing else touches go too, because a node with only a
    capacitor has no DC path. The port list stays that of the file.
    """
    text = (ROOT / "circuits/pll.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt pll ")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise SystemExit("circuits/pll.spice holds no .subckt pll ... .ends")
    ports = set(lines[start].split()[2:])

    def nodes(fields):
        if fields[0][0] in "xX":
            return [field for field in fields[1:-1] if "=" not in field]
        return fields[1:3]

    kept, found = [], set()
    for line in lines[start + 1:end]:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX":
            cell = [field for field in fields if "=" not in field][-1]
            if cell in drops:
                found.add(cell)
                continue
        kept.append(line)
    missing = set(drops) - found
    if missing:
        raise SystemExit(f"circuits/pll.spice has no instance of {sorted(missing)}")

    used = set(ports)
    for line in kept + list(extra):
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xXrRvVbBiI":
            used.update(nodes(fields))
    body = []
    for line in kept:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "cC" and not set(fields[1:3]) - {"vss", "0"} <= used:
            continue
        body.append(line)
    return "\n".join(lines[:start + 1] + body + list(extra) + lines[end:]) + "\n"


def preamble(corner, title, top, behavioural=False):
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        kit_cell("sky130_fd_sc_hd__inv_2"),
        (ROOT / "benches/crystal_buffer.spice").read_text(),
        (ROOT / "benches/retimer_load.spice").read_text(),
    ]
    if behavioural:
        lines.append((ROOT / "benches/behavioural.spice").read_text())
    lines.append(top)
    return "\n".join(lines)


def level(name, value, vdd):
    return f"v{name} {name} 0 dc {vdd if value else 0}"


def codes(band, trim, vdd):
    lines = [level(f"band{bit}", (band >> bit) & 1, vdd) for bit in range(4)]
    return lines + [level(f"trim{bit}", (trim >> bit) & 1, vdd) for bit in range(5)]


PLL_LINE = ("xpll ref clk_out_p clk_out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4"
            " en start bypass preset pump_en rst_b vdd18 0 lock_clear phase_wide vctrl_high vctrl_low pll")


class Cpu:
    """CPU seconds of every ngspice run of the bench, printed as each run ends."""

    def __init__(self):
        self.total = 0.0

    def add(self, name, seconds, simulated):
        self.total += seconds
        per_us = seconds / (simulated * 1e6) if simulated > 0 else float("nan")
        print(f"run {name}: cpu_s {seconds:.1f}, simulated_us {simulated * 1e6:.4f}, cpu_s_per_us {per_us:.0f}",
              flush=True)


CPU = Cpu()


def run_ngspice(deck_path, log_path, simulated):
    """Run one deck; returns the CPU seconds that ngspice used."""
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    before = os.times()
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log_file, stderr=subprocess.STDOUT)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    CPU.add(deck_path.stem, seconds, simulated)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {deck_path.name}, see {log_path}")
    log = Path(log_path).read_text(errors="replace")
    # Range warnings of model equations and singular steps of gmin stepping are recovered,
    # so only an aborted analysis counts here; a missing raw file fails later.
    if re.search(r"simulation\(s\) aborted|timestep too small|unknown subckt|could not find a valid modelname",
                 log, re.I):
        raise SystemExit(f"ngspice reported an error in {deck_path.name}, see {log_path}")
    return seconds


# OSCILLATOR CALIBRATION
# Frequency and detector margin of the oscillator at fixed band, trim and vctrl, for the loop
# bench's calibration and the model bench's oscillator table. Trim is the lowest code whose
# amplitude stays above the detector's trip, read from vpeak and vthresh, because the comparator
# needs far longer than one short run to decide near the trip.
class Oscillator:
    def __init__(self, corner, names, vreg_bypass, drops=OSCILLATOR_DROPS, extra=()):
        if names:
            raise SystemExit(f"no behavioural stand-ins exist for {sorted(names)}")
        self.corner = corner
        self.bypass = vreg_bypass
        self.drops = set(drops)
        self.extra = list(extra)
        self.runs = 0
        self.cpu = 0.0
        self.known = {}

    def deck_body(self):
        corner = self.corner
        top = top_level(self.drops)
        body = [preamble(corner, "* oscillator with its loads at fixed band, trim and vctrl", top)]
        body += [
            "vsupply vdd18 0 dc {vdd}",
            "vcrystal vddx 0 dc {vdd}",
            "vrefsource refsource 0 dc {vdd}",
            "xcrystal refsource ref vddx 0 crystal_buffer",
            "vcontrol vctrl_source 0 dc 0.9",
            "rcontrol vctrl_source vctrl 1meg",
            "rfb fb 0 1meg",
            PLL_LINE,
            level("lock_clear", 0, corner.vdd),
            "rwide phase_wide 0 1meg",
            "rwindow_high vctrl_high 0 1meg",
            "rwindow_low vctrl_low 0 1meg",
            "vload vdd_load 0 dc {vdd}",
            "xretimer clk_out_p clk_out_n vdd_load 0 retimer_load",
            level("en", 1, corner.vdd),
            level("start", 0, corner.vdd),
            level("bypass", self.bypass, corner.vdd),
            level("preset", 0, corner.vdd),
            level("pump_en", 0, corner.vdd),
            level("rst_b", 0, corner.vdd),
            "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        ]
        body += codes(0, 0, corner.vdd)
        body += self.extra
        body += [".save v(xpll.vco_p) v(xpll.vco_n) v(xpll.vpeak) v(xpll.vthresh)", ".options method=trap"]
        return body

    def run(self, points, temperature=None):
        """Frequency and detector margin (vpeak - vthresh) at each (band, trim, vctrl).

        A temperature in C replaces the corner's for these runs, set with the simulator's option.
        """
        points = [(int(band), int(trim), float(vctrl)) for band, trim, vctrl in points]
        keys = [point + (temperature,) for point in points]
        todo = [key[:3] for key in dict.fromkeys(keys) if key not in self.known]
        if todo:
            self._simulate(todo, temperature)
        return [self.known[key] for key in keys]

    def _simulate(self, points, temperature=None):
        vdd = self.corner.vdd
        tag = f"osc{self.runs}"
        self.runs += 1
        control = [".control", "set filetype=binary"]
        if temperature is not None:
            control.append(f"option temp={temperature}")
        for index, (band, trim, vctrl) in enumerate(points):
            control += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
            control += [f"alter vtrim{bit} dc = {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
            control += [f"alter vcontrol dc = {vctrl}", f"tran 5p {T_OSC} 0 {MAX_STEP}",
                        f"write {tag}_{index}.raw v(xpll.vco_p) v(xpll.vco_n) v(xpll.vpeak) v(xpll.vthresh)",
                        "destroy all"]
        control += [".endc", ".end"]
        deck = self.corner.dir / f"{tag}.sp"
        deck.write_text("\n".join(self.deck_body() + control) + "\n")
        self.cpu += run_ngspice(deck, self.corner.dir / f"{tag}.log", len(points) * T_OSC)
        for index, point in enumerate(points):
            data = raw.read(self.corner.dir / f"{tag}_{index}.raw")
            keep = data["time"] >= T_READ
            margin = float(np.mean(data["v(xpll.vpeak)"][keep] - data["v(xpll.vthresh)"][keep]))
            self.known[point + (temperature,)] = (oscillator_frequency(data, T_READ), margin)

    def operating_point(self, band, trim, vctrl):
        """Every node voltage of the deck's operating point at one band, trim and vctrl."""
        vdd = self.corner.vdd
        body = [line for line in self.deck_body() if not line.startswith(".save")]
        control = [".control", "set filetype=binary"]
        control += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
        control += [f"alter vtrim{bit} dc = {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
        control += [f"alter vcontrol dc = {vctrl}", "op", "write operating_point.raw all", ".endc", ".end"]
        deck = self.corner.dir / "operating_point.sp"
        deck.write_text("\n".join(body + control) + "\n")
        self.cpu += run_ngspice(deck, self.corner.dir / "operating_point.log", 0.0)
        plot, = raw.read_plots(self.corner.dir / "operating_point.raw")
        return {name[2:-1]: float(value[0]) for name, value in plot.items()
                if name.startswith("v(xpll.") and "#" not in name}


    def trim(self, band, start=None):
        """Lowest code whose amplitude stays above the trip, stepped from start.

        Without a start, the margin at the top code and at code 15 predicts the crossing,
        because the tail current and so the amplitude grow about linearly with the code.
        """
        if start is None:
            (_, top), (_, middle) = self.run([(band, 31, 0.9), (band, 15, 0.9)])
            if top <= 0:
                raise SystemExit(f"the top trim code leaves the amplitude {-top * 1e3:.1f} mV below "
                                 f"the trip on band {band}, so the trim cannot succeed")
            start = 31 if top == middle else int(np.clip(np.ceil(15 - middle * 16 / (top - middle)), 0, 31))

        def margin(code):
            return self.run([(band, code, 0.9)])[0][1]

        code = start
        if margin(code) > 0:
            while code > 0 and margin(code - 1) > 0:
                code -= 1
            return code
        while code < 31:
            code += 1
            if margin(code) > 0:
                return code
        raise SystemExit(f"the top trim code does not clear the trip on band {band}, "
                         "so the trim cannot succeed")


def oscillator_frequency(data, t_from, t_to=np.inf):
    t = data["time"]
    diff = data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"]
    keep = (t >= t_from) & (t <= t_to)
    edges = measure.crossings(t[keep], diff[keep], 0.0, "rise")
    return measure.frequency(edges)[0]
