import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits/vco_core.spice"
COIL = ROOT / "circuits/coil.spice"
PLOT = ROOT / "doc/design_space.png"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# BAND PLAN AND BIAS
F_LOW = 3.65e9
F_HIGH = 4.40e9
F_CHAR = 4.0e9                 # frequency of the admittance runs
VREG = 1.35
TAIL_TOP = 5.84e-3             # top DAC code at tt, vco bench
V_TANK_MIN = 0.45              # single-ended amplitude the top code must exceed
STARTUP_FACTOR = 3             # n in gm >= n g_tank,max
Q_COIL = 10                    # coil Q at 125 C, the worst case for amplitude and start-up
LOAD_C = 50e-15                # divider, buffer and detector inputs, a side
BANK_GATE = 1.16
VBANK = 1.8
ANALOG_GATES = {"analog_low": 0.74, "analog_high": 1.48}
VCTRL_RANGE = (0.5, 1.3)
WIDTHS = (8, 12, 18, 27, 40, 56, 72, 96, 128, 170, 220)
SWEEP = np.round(np.arange(-1.4, 1.81, 0.1), 2)
CORNERS = {"tt": ("tt", 27), "ss": ("ss", 125)}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLIST READING

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def _instances(text):
    """(name, nodes, model, parameters) of each x, c line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    result = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.":
            continue
        words = line.split()
        parameters = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            else:
                plain.append(word)
        result.append((words[0].lower(), plain[:-1], plain[-1] if plain else "", parameters))
    return result


def mim_capacitance(w, l, area, perimeter):
    return area * w * l + perimeter * 2 * (w + l)


@dataclass
class Varactor:
    name: str
    kind: str            # lvt or hvt
    group: str           # bank or analog_low, analog_high
    units: int
    coupling_w: float
    coupling_l: float
    coupling_m: int


@dataclass
class Core:
    width: float         # um, each cross-pair device
    length: float
    fingers: int
    junctions: dict      # ad, as, pd, ps
    wire: float          # F a side
    fixed_w: float
    fixed_l: float
    varactors: list


def read_core(path=CORE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no core netlist at {path}")
    items = _instances(path.read_text())
    by_name = {name: (nodes, model, parameters) for name, nodes, model, parameters in items}
    if "xcross_p" not in by_name:
        raise ValueError(f"{path.name} has no xcross_p")
    nodes, model, parameters = by_name["xcross_p"]
    if "nfet_01v8_lvt" not in model:
        raise ValueError(f"the cross pair is {model}, not nfet_01v8_lvt")
    width = spice_number(parameters["w"])
    core = Core(
        width=width, length=spice_number(parameters["l"]), fingers=int(spice_number(parameters.get("nf", "1"))),
        junctions={key: spice_number(parameters[key]) / width for key in ("ad", "as", "pd", "ps")},
        wire=spice_number(by_name["cwire_p"][1]) if "cwire_p" in by_name else 0.0,
        fixed_w=0.0, fixed_l=0.0, varactors=[])
    if "xfixed" in by_name:
        core.fixed_w = spice_number(by_name["xfixed"][2]["w"])
        core.fixed_l = spice_number(by_name["xfixed"][2]["l"])

    couplings = {}
    for name, nodes, model, parameters in items:
        if model.endswith("cap_mim_m3_1") and len(nodes) == 2 and nodes[0] == "vco_p":
            couplings[nodes[1]] = (spice_number(parameters["w"]), spice_number(parameters["l"]),
                                   int(spice_number(parameters.get("m", "1"))))
    for name, nodes, model, parameters in items:
        kind = re.search(r"cap_var_(lvt|hvt)$", model)
        if not kind or not name.endswith("_vp"):
            continue
        gate, well = nodes[0], nodes[1]
        if gate not in couplings:
            raise ValueError(f"{name} has no coupling cap from vco_p")
        if well == "vctrl":
            group = name[1:].rsplit("_", 1)[0]
            if group not in ANALOG_GATES:
                raise ValueError(f"{name} is an analog varactor of unknown bias")
        elif well.startswith("drive"):
            group = "bank"
        else:
            raise ValueError(f"{name} has its well on {well}")
        w, l, m = couplings[gate]
        units = int(spice_number(parameters.get("vm", "1"))) * int(spice_number(parameters.get("m", "1")))
        if spice_number(parameters["w"]) != 1 or spice_number(parameters["l"]) != {"lvt": 0.35, "hvt": 0.25}[kind.group(1)]:
            raise ValueError(f"{name} is not the characterised varactor size")
        core.varactors.append(Varactor(name, kind.group(1), group, units, w, l, m))
    if not core.varactors:
        raise ValueError(f"{path.name} has no varactors")
    return core


def read_coil(path=COIL):
    text = Path(path).read_text()
    values = {}
    for key in ("lhalf", "cox"):
        match = re.search(rf"\.param\s+{key}\s*=\s*(\S+)", text)
        if not match:
            raise ValueError(f"{Path(path).name} has no {key}")
        values[key] = spice_number(match.group(1))
    return values["lhalf"], values["cox"]


# DEVICE DATA FROM THE KIT

@dataclass
class Devices:
    widths: np.ndarray       # um
    c_nmos: np.ndarray       # F a side, 4 Cgd + Cgs + Cdb seen in differential mode
    gm: np.ndarray           # S a device at the balanced bias
    gds: np.ndarray          # S a device
    v_var: np.ndarray        # gate less well, V
    c_lvt: np.ndarray        # F a device
    g_lvt: np.ndarray        # S a device at F_CHAR
    c_hvt: np.ndarray
    g_hvt: np.ndarray
    mim_area: float          # F/um^2
    mim_perimeter: float     # F/um


def device_deck(core, section, temp, tail=TAIL_TOP):
    lines = [f"* kit device data for the LC VCO design space ({section}, {temp} C)",
             f".lib {KIT_LIB} {section}", f".temp {temp}"]
    junction = core.junctions
    for index, width in enumerate(WIDTHS):
        fingers = max(1, round(width * core.fingers / core.width))
        sizes = (f"w={width} l={core.length} nf={fingers} ad={junction['ad'] * width:.4g} as={junction['as'] * width:.4g} "
                 f"pd={junction['pd'] * width:.4g} ps={junction['ps'] * width:.4g}")
        lines += [f"vp{index} p{index} 0 dc {VREG} ac 1",
                  f"vn{index} n{index} 0 dc {VREG} ac 1 180",
                  f"xa{index} p{index} n{index} t{index} 0 sky130_fd_pr__nfet_01v8_lvt {sizes}",
                  f"xb{index} n{index} p{index} t{index} 0 sky130_fd_pr__nfet_01v8_lvt {sizes}",
                  f"it{index} t{index} 0 {tail}"]
    lines += ["vglvt glvt 0 dc 0 ac 1", "xlvt glvt 0 0 sky130_fd_pr__cap_var_lvt w=1 l=0.35",
              "vghvt ghvt 0 dc 0 ac 1", "xhvt ghvt 0 0 sky130_fd_pr__cap_var_hvt w=1 l=0.25",
              "vmim1 mim1 0 dc 0 ac 1", "xmim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "vmim2 mim2 0 dc 0 ac 1", "xmim2 mim2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=5",
              ".control", "op"]
    for index in range(len(WIDTHS)):
        device = f"@m.xa{index}.msky130_fd_pr__nfet_01v8_lvt"
        lines += [f"let gm = {device}[gm]", f"let gds = {device}[gds]", f"echo nmos {index} $&gm $&gds"]
    lines += [f"ac lin 1 {F_CHAR} {F_CHAR}"]
    probes = [(f"pair {index}", f"vp{index}") for index in range(len(WIDTHS))] + [("mim 1", "vmim1"), ("mim 2", "vmim2")]
    for tag, source in probes:
        lines += [f"let y_re = real(i({source}))", f"let y_im = imag(i({source}))", f"echo {tag} $&y_re $&y_im"]
    for voltage in SWEEP:
        lines += [f"alter vglvt dc = {voltage}", f"alter vghvt dc = {voltage}", f"ac lin 1 {F_CHAR} {F_CHAR}",
                  "let lvt_re = real(i(vglvt))", "let lvt_im = imag(i(vglvt))",
                  "let hvt_re = real(i(vghvt))", "let hvt_im = imag(i(vghvt))",
                  f"echo var {voltage} $&lvt_re $&lvt_im $&hvt_re $&hvt_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_device_log(text):
    """Devices from the echo lines of device_deck; every expected line must be there."""
    w = 2 * math.pi * F_CHAR
    nmos, pair, mim, var = {}, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("nmos", "pair", "mim", "var"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"garbled device line: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"device line holds NaN: {line!r}")
        table = {"nmos": nmos, "pair": pair, "mim": mim, "var": var}[words[0]]
        table[values[0]] = values[1:]
    count = len(WIDTHS)
    if len(nmos) != count or len(pair) != count or len(mim) != 2 or len(var) != SWEEP.size:
        raise ValueError(f"device log holds {len(nmos)} op, {len(pair)} pair, {len(mim)} MIM and {len(var)} "
                         f"varactor lines, expected {count}, {count}, 2 and {SWEEP.size}")
    for key, values in list(nmos.items()) + list(pair.items()):
        if len(values) != 2:
            raise ValueError(f"device line {key} holds {len(values)} values")

    # A source's current flows into its positive node, so the node draws minus that.
    c_nmos = np.array([-pair[i][1] / w for i in range(count)])
    c_mim = [-mim[k][1] / w for k in (1, 2)]
    # two sizes give the area and perimeter terms
    matrix = np.array([[100.0, 40.0], [150.0, 70.0]])
    area, perimeter = np.linalg.solve(matrix, c_mim)
    voltages = np.array(sorted(var))
    rows = np.array([var[v] for v in voltages])
    if rows.shape[1] != 4:
        raise ValueError("varactor lines must hold 4 values")
    return Devices(
        widths=np.array(WIDTHS, dtype=float), c_nmos=c_nmos,
        gm=np.array([nmos[i][0] for i in range(count)]), gds=np.array([nmos[i][1] for i in range(count)]),
        v_var=voltages, c_lvt=-rows[:, 1] / w, g_lvt=-rows[:, 0], c_hvt=-rows[:, 3] / w, g_hvt=-rows[:, 2],
        mim_area=float(area), mim_perimeter=float(perimeter))


def run_devices(core, corner, work, tail=TAIL_TOP):
    section, temp = CORNERS[corner]
    if not KIT_LIB.is_file():
        raise FileNotFoundError(f"no kit library at {KIT_LIB}")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    deck = work / f"devices_{corner}.sp"
    deck.write_text(device_deck(core, section, temp, tail))
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    log = result.stdout + result.stderr
    (work / f"devices_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted|error", log, re.I):
        raise RuntimeError(f"ngspice failed on {deck}, see {work / f'devices_{corner}.log'}")
    return parse_device_log(log), cpu


# TANK
# Each side sees the half coil (lhalf) to the centre tap. The cross pair's capacitance is
# 4 Cgd + Cgs + Cdb, taken from the pair's differential admittance.

def tank_capacitance(f, l_half):
    return 1 / ((2 * math.pi * f) ** 2 * l_half)


def tank_frequency(c_side, l_half):
    return 1 / (2 * math.pi * np.sqrt(l_half * np.asarray(c_side)))


def large_signal_capacitance(voltages, capacitance, bias, swing):
    """Capacitance that the fundamental sees: the mean of 2 C(bias + a sin x) cos^2 x."""
    phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    values = np.interp(bias + swing * np.sin(phase), voltages, capacitance)
    return float(np.mean(2 * values * np.cos(phase) ** 2))


@dataclass
class Network:
    c_max: float         # F a side, bank full and vctrl at its low end
    c_min: float         # F a side, bank empty and vctrl at its high end
    g_max: float         # S a side at F_CHAR with c_max


def varactor_network(core, devices, amplitude=V_TANK_MIN):
    """The varactor branches of one side, each through its coupling cap."""
    w = 2 * math.pi * F_CHAR
    totals = {"max": [0j], "min": [0j]}
    for varactor in core.varactors:
        coupling = varactor.coupling_m * mim_capacitance(
            varactor.coupling_w, varactor.coupling_l, devices.mim_area, devices.mim_perimeter)
        c_table = devices.c_lvt if varactor.kind == "lvt" else devices.c_hvt
        g_table = devices.g_lvt if varactor.kind == "lvt" else devices.g_hvt
        if varactor.group == "bank":
            biases = {"max": BANK_GATE, "min": BANK_GATE - VBANK}
        else:
            gate = ANALOG_GATES[varactor.group]
            biases = {"max": gate - VCTRL_RANGE[0], "min": gate - VCTRL_RANGE[1]}
        for state, bias in biases.items():
            c_small = varactor.units * float(np.interp(bias, devices.v_var, c_table))
            swing = amplitude * coupling / (coupling + c_small)
            c_var = varactor.units * large_signal_capacitance(devices.v_var, c_table, bias, swing)
            g_var = varactor.units * float(np.interp(bias, devices.v_var, g_table))
            y_var = g_var + 1j * w * c_var
            y_branch = 1 / (1 / (1j * w * coupling) + 1 / y_var)
            totals[state].append(y_branch)
    y_max, y_min = sum(totals["max"]), sum(totals["min"])
    return Network(c_max=y_max.imag / w, c_min=y_min.imag / w, g_max=y_max.real)


@dataclass
class Design:
    l_half: float
    c_fixed: float       # F a side, besides the pair and the varactors
    network: Network
    devices: Devices
    q_coil: float = Q_COIL
    tail: float = TAIL_TOP
    v_min: float = V_TANK_MIN
    factor: float = STARTUP_FACTOR

    def c_nmos(self, width):
        return np.interp(width, self.devices.widths, self.devices.c_nmos)

    def gm(self, width):
        return np.exp(np.interp(np.log(width), np.log(self.devices.widths), np.log(self.devices.gm)))

    def gds(self, width):
        return np.exp(np.interp(np.log(width), np.log(self.devices.widths), np.log(self.devices.gds)))

    def parasitic(self, width):
        return self.c_nmos(width) + self.c_fixed

    def g_tank(self, width, c_var_max, pair=True):
        """Tank conductance a side at maximum varactor capacitance, where it is largest."""
        f = tank_frequency(self.parasitic(width) + c_var_max, self.l_half)
        coil = 1 / (self.q_coil * 2 * math.pi * f * self.l_half)
        varactor = self.network.g_max * (c_var_max / self.network.c_max) * (f / F_CHAR) ** 2
        return coil + varactor + (self.gds(width) if pair else 0.0)

    def amplitude(self, width, c_var_max):
        """Single-ended amplitude of the current-limited NMOS pair, 2 I R / pi."""
        # The pair's gds is left out: in steady state each device is off for half the cycle
        # and switches the tail current, and its small-signal gds at the balanced bias put the
        # amplitude 24% under the vco bench.
        return 2 * self.tail / (math.pi * self.g_tank(width, c_var_max, pair=False))

    # boundaries in the plane of width and maximum varactor capacitance
    def lower_range_limit(self, width):
        return tank_capacitance(F_LOW, self.l_half) - self.parasitic(width)

    def upper_range_limit(self, width):
        ratio = self.network.c_max / self.network.c_min
        return ratio * (tank_capacitance(F_HIGH, self.l_half) - self.parasitic(width))

    def _largest(self, width, holds):
        low, high = 0.0, 20e-12
        if not holds(low):
            return 0.0
        if holds(high):
            return high
        for _ in range(60):
            middle = (low + high) / 2
            if holds(middle):
                low = middle
            else:
                high = middle
        return low

    def amplitude_limit(self, width):
        return self._largest(width, lambda c: self.amplitude(width, c) >= self.v_min)

    def startup_limit(self, width):
        return self._largest(width, lambda c: self.gm(width) >= self.factor * self.g_tank(width, c))

    def reach(self, width, c_var_max, c_var_min):
        return (float(tank_frequency(self.parasitic(width) + c_var_max, self.l_half)),
                float(tank_frequency(self.parasitic(width) + c_var_min, self.l_half)))


def build_design(core, devices, l_half, cox, load=LOAD_C):
    fixed = 2 * mim_capacitance(core.fixed_w, core.fixed_l, devices.mim_area, devices.mim_perimeter)
    return Design(l_half=l_half, c_fixed=fixed + core.wire + cox + load,
                  network=varactor_network(core, devices), devices=devices)


# BENCH FIGURES

VCO_KEYS = ("f_low_ghz", "f_high_ghz", "core_conductance_ms")


def read_bench_log(path, required=VCO_KEYS):
    """name = value figures of a bench run.log, with the required names present."""
    path = Path(path)
    if path.is_dir():
        path = path / "run.log"
    if not path.is_file():
        raise FileNotFoundError(f"no bench log at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([a-z]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [key for key in required if key not in figures]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return figures


def bench_figures(logs, f_low=None, f_high=None, gm=None):
    """Lowest reach, highest reach, least negative conductance of the core and least top-code amplitude (mV, or None)."""
    lows, highs, gms, amplitudes = [], [], [], []
    for log in logs:
        figures = read_bench_log(log, required=())
        if all(key in figures for key in VCO_KEYS):
            lows.append(figures["f_low_ghz"])
            highs.append(figures["f_high_ghz"])
            gms.append(figures["core_conductance_ms"])
        elif "amp_top_mv" not in figures:
            raise ValueError(f"{log} holds neither the vco bench's figures nor amp_top_mv")
        if "amp_top_mv" in figures:
            amplitudes.append(figures["amp_top_mv"])
    for values, given in ((lows, f_low), (highs, f_high), (gms, gm)):
        if given is not None:
            values.append(float(given))
    if not (lows and highs and gms):
        raise ValueError("the vco bench's reach and core conductance are needed, from --bench-log or the values")
    return min(lows), max(highs), min(gms), (min(amplitudes) if amplitudes else None)


# PLOT

def plot(design, width, c_var_max, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = np.geomspace(design.devices.widths[0], design.devices.widths[-1], 120)
    lower = np.array([design.lower_range_limit(w) for w in widths]) * 1e15
    upper = np.array([design.upper_range_limit(w) for w in widths]) * 1e15
    amplitude = np.array([design.amplitude_limit(w) for w in widths]) * 1e15
    startup = np.array([design.startup_limit(w) for w in widths]) * 1e15
    ceiling = np.minimum.reduce([upper, amplitude, startup])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.fill_between(widths, lower, ceiling, where=ceiling > lower, color="tab:green", alpha=0.35,
                      label="valid region")
    axes.plot(widths, upper, label=f"upper tuning limit ({F_HIGH / 1e9:.2f} GHz)")
    axes.plot(widths, lower, label=f"lower tuning limit ({F_LOW / 1e9:.2f} GHz)")
    axes.plot(widths, amplitude, label=f"amplitude {design.v_min:.2f} V at {design.tail * 1e3:.1f} mA, Q {design.q_coil:g}")
    axes.plot(widths, startup, label=f"start-up gm = {design.factor:g} g_tank,max")
    axes.plot([width], [c_var_max * 1e15], "k*", markersize=10, label="vco_core")
    axes.set_xscale("log")
    axes.set_ylim(0.5 * c_var_max * 1e15, 1.5 * c_var_max * 1e15)
    axes.set_xlabel("cross-pair width each (um)")
    axes.set_ylabel("varactor capacitance at maximum, a side (fF)")
    axes.set_title("LC VCO design space, tt, kit device data")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.design_space",
                                     description="valid region of varactor capacitance against cross-pair width")
    parser.add_argument("--bench-log", action="append", default=[],
                        help="run.log or run folder of a vco bench run; repeat for each corner")
    parser.add_argument("--bench-f-low-ghz", type=float)
    parser.add_argument("--bench-f-high-ghz", type=float)
    parser.add_argument("--bench-conductance-ms", type=float)
    parser.add_argument("--tail-ma", type=float, default=TAIL_TOP * 1e3, help="top tail code at tt")
    parser.add_argument("--tail-ss-ma", type=float, help="top tail code at ss (default: as at tt)")
    parser.add_argument("--work", type=Path, help="folder for the device runs (a temporary one by default)")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)

    bench_low, bench_high, bench_gm, bench_amplitude = bench_figures(args.bench_log, args.bench_f_low_ghz,
                                                    args.bench_f_high_ghz, args.bench_conductance_ms)
    core = read_core()
    l_half, cox = read_coil()
    with tempfile.TemporaryDirectory() as scratch:
        work = args.work or Path(scratch)
        tail_ss = (args.tail_ss_ma or args.tail_ma) * 1e-3
        devices, cpu_tt = run_devices(core, "tt", work, args.tail_ma * 1e-3)
        devices_ss, cpu_ss = run_devices(core, "ss", work, tail_ss)

    design = build_design(core, devices, l_half, cox)
    design.tail = args.tail_ma * 1e-3
    network = design.network
    width = core.width
    f_min, f_max = design.reach(width, network.c_max, network.c_min)
    plot(design, width, network.c_max, args.plot)

    gm_ss = float(np.interp(width, devices_ss.widths, devices_ss.gm))
    figures = {
        "width_um": width,
        "cvar_max_ff": network.c_max * 1e15,
        "cvar_min_ff": network.c_min * 1e15,
        "c_nmos_ff": float(design.c_nmos(width)) * 1e15,
        "c_fixed_ff": design.c_fixed * 1e15,
        "pred_f_low_ghz": f_min / 1e9,
        "pred_f_high_ghz": f_max / 1e9,
        "bench_f_low_ghz": bench_low,
        "bench_f_high_ghz": bench_high,
        "pred_startup_gm_tt_ms": float(design.gm(width)) * 1e3,
        "pred_startup_gm_ss_ms": gm_ss * 1e3,
        "tail_ma": design.tail * 1e3,
        "tail_ss_ma": tail_ss * 1e3,
        "pred_half_gm_tt_ms": float(design.gm(width)) * 0.5e3,
        "bench_core_conductance_ms": bench_gm,
        "pred_g_tank_max_ms": float(design.g_tank(width, network.c_max)) * 1e3,
        "pred_g_tank_max_no_pair_ms": float(design.g_tank(width, network.c_max, pair=False)) * 1e3,
        "pred_amp_top_mv": float(design.amplitude(width, network.c_max)) * 1e3,
        "bench_amp_top_mv": bench_amplitude if bench_amplitude is not None else "not given",
        "gm_over_g_tank": float(design.gm(width) / design.g_tank(width, network.c_max)),
        "limit_lower_ff": design.lower_range_limit(width) * 1e15,
        "limit_upper_ff": design.upper_range_limit(width) * 1e15,
        "limit_amplitude_ff": design.amplitude_limit(width) * 1e15,
        "limit_startup_ff": design.startup_limit(width) * 1e15,
        "cpu_s": cpu_tt + cpu_ss,
    }
    inside = figures["limit_lower_ff"] <= figures["cvar_max_ff"] <= min(
        figures["limit_upper_ff"], figures["limit_amplitude_ff"], figures["limit_startup_ff"])
    figures["sized_point_valid"] = int(inside)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
