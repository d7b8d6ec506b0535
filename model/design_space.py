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
EXTRACTED = ROOT / "build/extracted_merged/vco_core.spice"
COIL = ROOT / "circuits/coil.spice"
FIXTURE = ROOT / "benches/vco_fixture.spice"
PLOT = ROOT / "doc/design_space.png"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# BAND PLAN AND BIAS
F_LOW = 3.90e9                 # band_low and band_high rows of the specification
F_HIGH = 4.10e9
PLAN_LOW = 3.65e9              # coarse range at tt in the architecture
PLAN_HIGH = 4.40e9
F_CHAR = 4.0e9                 # frequency of the admittance runs
VREG = 1.35
TAIL_TOP = 5.84e-3             # top DAC code at tt, vco bench
V_TANK_MIN = 0.45              # single-ended, the top code must exceed it and the table is trimmed to it
STARTUP_FACTOR = 3             # n in gm - gds >= n g_tank,max, as the startup_margin row
Q_COIL = 10                    # coil Q at 125 C, the worst case for amplitude and start-up
TRIM_BAND = 7                  # the fixture's band at power-up, where the table's trim code is set
TRIM_BITS = 5
TRIM_TOP = 2 ** TRIM_BITS - 1  # tail DAC I = Iu (10 + code)
TRIM_OFFSET = 10
LOAD_CELLS = ("cml_div2", "cml_buffer", "peak_detector", "amp_comparator")
VBG = 1.2
VDD = 1.8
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


def _joined_lines(text):
    """Element lines with continuations joined and comments dropped."""
    lines = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        line = line.split("$")[0].strip()
        if line and line[0] not in "*.":
            lines.append(line)
    return lines


def _instances(text):
    """(name, nodes, model, parameters) of each x, c line, continuation lines joined."""
    result = []
    for line in _joined_lines(text):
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
    gate: str            # node behind the coupling cap, p side
    well: str            # drive0 to drive3 or vctrl
    kind: str            # lvt or hvt
    group: str           # bank or analog_low, analog_high
    units: int
    coupling_w: float
    coupling_l: float
    coupling_m: int
    bias: tuple = None   # w, l of the gate's bias resistor


@dataclass
class Core:
    width: float         # um, each cross-pair device
    length: float
    fingers: int
    junctions: dict      # ad, as, pd, ps
    varactors: list
    tail_network: list = None    # lines of the tail DAC and its switches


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
        varactors=[])
    core.tail_network = [line for line in _joined_lines(path.read_text())
                         if re.search(r"\btail(_drain\d)?\b", line) and not line.lower().startswith("xcross")]
    if not core.tail_network:
        raise ValueError(f"{path.name} has no tail devices")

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
        resistors = [(parameters_r["w"], parameters_r["l"]) for _, nodes_r, model_r, parameters_r in items
                     if model_r.endswith("res_high_po") and nodes_r[0] == gate]
        if len(resistors) != 1:
            raise ValueError(f"{name} has {len(resistors)} high_po bias resistors on its gate, expected 1")
        bias = tuple(spice_number(value) for value in resistors[0])
        units = int(spice_number(parameters.get("vm", "1"))) * int(spice_number(parameters.get("m", "1")))
        if spice_number(parameters["w"]) != 1 or spice_number(parameters["l"]) != {"lvt": 0.35, "hvt": 0.25}[kind.group(1)]:
            raise ValueError(f"{name} is not the characterised varactor size")
        core.varactors.append(Varactor(name, gate, well, kind.group(1), group, units, w, l, m, bias))
    if not core.varactors:
        raise ValueError(f"{path.name} has no varactors")
    # A fixed tank MIM or an ideal capacitor on the tank has no term below, so it stops the script.
    gates = {varactor.gate for varactor in core.varactors}
    for name, nodes, model, parameters in items:
        if "vco_p" in nodes and (name.startswith("c") or (model.endswith("cap_mim_m3_1") and nodes[1] not in gates)):
            raise ValueError(f"{name} puts a capacitor on the tank that the method does not count")
    return core


@dataclass
class Coil:
    l_half: float
    c_ox: float
    r_sub: float
    w0: float
    q27: float           # Q at 27 C and w0 unless forced

    def r_series(self, q):
        """Winding resistance that gives Q at w0, as coil.spice sets it."""
        l_diff = 2 * self.l_half
        g_sub = 1 / (2 * self.r_sub * (1 + 1 / (self.w0 * self.c_ox * self.r_sub) ** 2))
        return self.w0 * l_diff * ((1 - self.w0 ** 2 * l_diff * self.c_ox / 2) / q - self.w0 * l_diff * g_sub)

    def conductance(self, f, q):
        """Loss a side: half the winding to the centre tap, and the substrate under its end."""
        w = 2 * math.pi * f
        winding = 1 / (self.r_series(q) / 2 + 1j * w * self.l_half)
        substrate = 1 / (self.r_sub + 1 / (1j * w * self.c_ox))
        return float(np.real(winding + substrate))


def read_coil(path=COIL):
    text = Path(path).read_text()
    values = {}
    for key in ("lhalf", "cox", "rsub", "w0"):
        match = re.search(rf"\.param\s+{key}\s*=\s*(\S+)", text)
        if not match:
            raise ValueError(f"{Path(path).name} has no {key}")
        values[key] = spice_number(match.group(1))
    match = re.search(r"^\.subckt\s+coil\b.*\bq27\s*=\s*(\S+)", text, re.M)
    if not match:
        raise ValueError(f"{Path(path).name} has no q27")
    return Coil(l_half=values["lhalf"], c_ox=values["cox"], r_sub=values["rsub"], w0=values["w0"],
                q27=spice_number(match.group(1)))


def read_fixture_wire(path=FIXTURE):
    """The testbench's wire from the tank to the loads, a side."""
    match = re.search(r"^cw_vco_p\s+vco_p\s+0\s+(\S+)", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{Path(path).name} has no cw_vco_p")
    return spice_number(match.group(1))


# EXTRACTED WIRING
# Every capacitor of the extracted core that touches a tank node or a varactor gate goes to one
# of three terms. A capacitor to the other half's node sees twice the voltage in differential
# mode, so it counts twice. One to any other node counts once: the supplies, the tail, vctrl and
# the drive lanes are quiet at the tank frequency, and the few fF between gates of one half are
# taken to ground as well.

@dataclass
class Wiring:
    node: float          # F a side, tank node to ground and the other half
    top_plate: dict      # F a side by gate, tank node to gate beside the coupling MIM
    gate: dict           # F a side by gate, gate to its well, ground and the other half
    tail: float = 0.0    # F on the tail node, to every other node


def other_half(node):
    return node[:-2] + {"_p": "_n", "_n": "_p"}[node[-2:]]


def read_wiring(gates, path=EXTRACTED):
    """Wiring terms of the extracted core, each the mean of the p and n halves."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted core at {path}, run make extract")
    capacitors = []
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"unparsed capacitor line in {path.name}: {line!r}")
            capacitors.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    if not capacitors:
        raise ValueError(f"{path.name} holds no wiring capacitors")

    halves = []
    for side in ("p", "n"):
        tank = f"vco_{side}"
        own_gates = {gate[:-2] + "_" + side for gate in gates}
        other_nodes = {other_half(tank)} | {other_half(gate) for gate in own_gates}
        node, top_plate, gate_wire = 0.0, dict.fromkeys(own_gates, 0.0), dict.fromkeys(own_gates, 0.0)
        for first, second, value in capacitors:
            for here, there in ((first, second), (second, first)):
                weight = 2 if there in other_nodes else 1
                if here == tank and there in own_gates:
                    top_plate[there] += value
                elif here == tank:
                    node += weight * value
                elif here in own_gates and there != tank:
                    gate_wire[here] += weight * value
        halves.append((node, {g[:-2]: c for g, c in top_plate.items()}, {g[:-2]: c for g, c in gate_wire.items()}))
    (node_p, top_p, gate_p), (node_n, top_n, gate_n) = halves
    if node_p == 0:
        raise ValueError(f"{path.name} has no wiring on vco_p")
    tail = sum(value for first, second, value in capacitors if "tail" in (first, second))
    return Wiring(node=(node_p + node_n) / 2, tail=tail,
                  top_plate={g + "_p": (top_p[g] + top_n[g]) / 2 for g in top_p},
                  gate={g + "_p": (gate_p[g] + gate_n[g]) / 2 for g in gate_p})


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
    c_load: float            # F a side, divider, buffer and detector inputs
    g_load: float            # S a side at F_CHAR
    c_tail_off: float        # F, tail DAC on the tail node with every switch open
    c_tail_switch: list      # F added by each switch and its unit when closed
    resistors: dict          # admittance at F_CHAR of each bias resistor, by w, l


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
              "vmim2 mim2 0 dc 0 ac 1", "xmim2 mim2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=5"]
    # Tail DAC with every switch open, then with each switch closed alone. The mirror is held
    # off: its drains show about the same junction and overlap capacitance as in saturation.
    sized = int(np.argmin(np.abs(np.array(WIDTHS) - core.width)))
    lines += [f"vtn_on tn_on 0 {VDD}"]
    for copy in range(TRIM_BITS + 1):
        lines.append(f"vtn{copy} tn{copy} 0 dc {VREG / 2} ac 1")
        for line in core.tail_network:
            words = line.split()
            renamed = []
            for word in words[1:]:
                if word == "tail":
                    word = f"tn{copy}"
                elif word in ("dac_gate", "vss"):
                    word = "0"
                elif word.startswith("trim"):
                    word = "tn_on" if copy == int(word[len("trim"):]) + 1 else "0"
                elif word.startswith("tail_drain"):
                    word = f"tn{copy}_{word}"
                renamed.append(word)
            lines.append(" ".join([f"xtn{copy}_{words[0][1:]}", *renamed]))
    resistors = sorted({varactor.bias for varactor in core.varactors})
    for index, (w, l) in enumerate(resistors):
        lines += [f"vres{index} res{index} 0 dc 0 ac 1", f"xres{index} res{index} 0 0 sky130_fd_pr__res_high_po w={w} l={l}"]
    # loads on the tank, wired as in the vco testbench
    lines += [*(f".include {ROOT / 'circuits' / cell}.spice" for cell in LOAD_CELLS),
              f".include {ROOT / 'benches/retimer_load.spice'}",
              f"vload_p load_p 0 dc {VREG} ac 1", f"vload_n load_n 0 dc {VREG} ac 1 180",
              f"vload_reg load_reg 0 {VREG}", f"vload_vdd load_vdd 0 {VDD}", f"vload_bg load_bg 0 {VBG}",
              "vload_start load_start 0 0",
              "xdivider load_p load_n i_p i_n q_p q_n load_reg 0 cml_div2",
              "xbuffer load_p load_n clk_p clk_n load_start load_vdd 0 cml_buffer",
              "xretimer clk_p clk_n load_vdd 0 retimer_load",
              "xdetector load_p load_n vpeak vthresh load_bg load_reg load_vdd 0 peak_detector",
              "xcomparator vpeak vthresh amp_low load_vdd 0 amp_comparator",
              ".control", "op"]
    for index in range(len(WIDTHS)):
        device = f"@m.xa{index}.msky130_fd_pr__nfet_01v8_lvt"
        lines += [f"let gm = {device}[gm]", f"let gds = {device}[gds]", f"echo nmos {index} $&gm $&gds"]
    lines += [f"alter vtn{copy} dc = v(t{sized})" for copy in range(TRIM_BITS + 1)]
    lines += [f"ac lin 1 {F_CHAR} {F_CHAR}"]
    probes = [(f"pair {index}", f"vp{index}") for index in range(len(WIDTHS))] + [
        ("mim 1", "vmim1"), ("mim 2", "vmim2"), ("load 0", "vload_p")]
    probes += [(f"tailnet {copy}", f"vtn{copy}") for copy in range(TRIM_BITS + 1)]
    probes += [(f"res {w} {l}", f"vres{index}") for index, (w, l) in enumerate(resistors)]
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
    nmos, pair, mim, load, tailnet, res, var = {}, {}, {}, {}, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("nmos", "pair", "mim", "load", "tailnet", "res", "var"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"garbled device line: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"device line holds NaN: {line!r}")
        if words[0] == "res":
            if len(values) != 4:
                raise ValueError(f"resistor line holds {len(values)} values: {line!r}")
            res[tuple(values[:2])] = -(values[2] + 1j * values[3])
            continue
        table = {"nmos": nmos, "pair": pair, "mim": mim, "load": load, "tailnet": tailnet, "var": var}[words[0]]
        table[values[0]] = values[1:]
    count = len(WIDTHS)
    if not res:
        raise ValueError("device log holds no bias resistor line")
    if (len(nmos) != count or len(pair) != count or len(mim) != 2 or len(load) != 1
            or len(tailnet) != TRIM_BITS + 1 or len(var) != SWEEP.size):
        raise ValueError(f"device log holds {len(nmos)} op, {len(pair)} pair, {len(mim)} MIM, {len(load)} load, "
                         f"{len(tailnet)} tail and {len(var)} varactor lines, expected {count}, {count}, 2, 1, "
                         f"{TRIM_BITS + 1} and {SWEEP.size}")
    for key, values in list(nmos.items()) + list(pair.items()) + list(load.items()) + list(tailnet.items()):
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
        mim_area=float(area), mim_perimeter=float(perimeter),
        c_load=-load[0][1] / w, g_load=-load[0][0], c_tail_off=-tailnet[0][1] / w,
        c_tail_switch=[(tailnet[0][1] - tailnet[bit + 1][1]) / w for bit in range(TRIM_BITS)], resistors=res)


def run_devices(core, corner, work, tail=TAIL_TOP):
    section, temp = CORNERS[corner]
    if not KIT_LIB.is_file():
        raise FileNotFoundError(f"no kit library at {KIT_LIB}")
    log, cpu = run_spice(device_deck(core, section, temp, tail), f"devices_{corner}", work)
    return parse_device_log(log), cpu


# LARGE-SIGNAL PAIR
# The sized pair with its tail capacitance at one trim code and an ideal tail current, driven by
# a differential sine at F_CHAR. The fundamental of the current gives the pair's admittance a
# side at each amplitude: its negative conductance sets the amplitude, and its capacitance falls
# well below the balanced-bias value while each device is off for part of the cycle.

LARGE_AMPLITUDES = tuple(np.round(np.arange(0.05, 1.01, 0.05), 2))


@dataclass
class LargeSignal:
    code: int
    current: float           # A, tail
    c_tail: float            # F
    amplitudes: np.ndarray   # V, single-ended
    admittance: np.ndarray   # S a side


def tail_capacitance(devices, wiring, code):
    """C_tail = C_wire + C_open + the closed switches' share."""
    return wiring.tail + devices.c_tail_off + sum(
        devices.c_tail_switch[bit] for bit in range(TRIM_BITS) if code >> bit & 1)


def trim_current(tail_top, code):
    return tail_top * (TRIM_OFFSET + code) / (TRIM_OFFSET + TRIM_TOP)


def large_signal_deck(core, current, c_tail):
    junction = core.junctions
    sizes = (f"w={core.width} l={core.length} nf={core.fingers} ad={junction['ad'] * core.width:.4g} "
             f"as={junction['as'] * core.width:.4g} pd={junction['pd'] * core.width:.4g} ps={junction['ps'] * core.width:.4g}")
    lines = [f"* large-signal admittance of the sized cross pair at {current * 1e3:.4g} mA (tt, 27 C)",
             f".lib {KIT_LIB} tt", ".temp 27"]
    vectors = []
    for index, amplitude in enumerate(LARGE_AMPLITUDES):
        lines += [f"vsp{index} p{index} 0 sin({VREG} {amplitude} {F_CHAR} 0 0 0)",
                  f"vsn{index} n{index} 0 sin({VREG} {amplitude} {F_CHAR} 0 0 180)",
                  f"xa{index} p{index} n{index} t{index} 0 sky130_fd_pr__nfet_01v8_lvt {sizes}",
                  f"xb{index} n{index} p{index} t{index} 0 sky130_fd_pr__nfet_01v8_lvt {sizes}",
                  f"it{index} t{index} 0 {current:.6g}", f"ct{index} t{index} 0 {c_tail:.4g}"]
        vectors += [f"v(p{index})", f"i(vsp{index})"]
    step = 1 / (200 * F_CHAR)
    lines += [".control", "option method=trap", "set nfreqs=2", f"tran {step:.4g} {12 / F_CHAR:.4g} 0 {step:.4g}",
              f"fourier {F_CHAR} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_large_signal_log(text, code, current, c_tail):
    """Fundamental of each drive voltage and current; every amplitude must be there."""
    fundamentals = {}
    vector = None
    for line in text.splitlines():
        heading = re.match(r"Fourier analysis for (\S+):", line)
        if heading:
            vector = heading.group(1).lower()
            continue
        row = re.match(r"\s*1\s+\S+\s+(\S+)\s+(\S+)", line)
        if row and vector:
            try:
                fundamentals[vector] = float(row.group(1)) * np.exp(1j * math.radians(float(row.group(2))))
            except ValueError:
                raise ValueError(f"garbled Fourier line for {vector}: {line!r}") from None
            vector = None
    admittance = []
    for index, amplitude in enumerate(LARGE_AMPLITUDES):
        voltage, current_in = fundamentals.get(f"v(p{index})"), fundamentals.get(f"i(vsp{index})")
        if voltage is None or current_in is None:
            raise ValueError(f"large-signal log lacks the fundamental at {amplitude} V")
        # the source's current flows into the pair through its negative node
        admittance.append(-current_in / voltage)
    admittance = np.array(admittance)
    if not np.all(np.isfinite(admittance)):
        raise ValueError("large-signal log holds NaN")
    return LargeSignal(code, current, c_tail, np.array(LARGE_AMPLITUDES), admittance)


def large_signal_source(core, devices, wiring, tail_top, work):
    """The pair's run at a trim code, made the first time the code is asked for."""
    runs = {}

    def run(code):
        if code not in runs:
            current, c_tail = trim_current(tail_top, code), tail_capacitance(devices, wiring, code)
            log, cpu = run_spice(large_signal_deck(core, current, c_tail), f"large_signal_{code}", work)
            runs[code] = parse_large_signal_log(log, code, current, c_tail)
            run.cpu += cpu
        return runs[code]

    run.cpu = 0.0
    return run


def run_spice(deck_text, name, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    log = result.stdout + result.stderr
    header = f"* ngspice log of {deck.name}, written by model/design_space.py\n"
    (work / f"{name}.log").write_text(header + log)
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted|error", log, re.I):
        raise RuntimeError(f"ngspice failed on {deck}, see {work / f'{name}.log'}")
    return log, cpu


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


def large_signal_conductance(voltages, conductance, bias, swing):
    """Loss of a series resistance in a swept capacitance: the current is C(v) dv/dt, so the
    small-signal G(v) = w^2 C^2 Rs is weighted as the capacitance is, by 2 cos^2 x."""
    return large_signal_capacitance(voltages, conductance, bias, swing)


@dataclass
class Network:
    c_max: float         # F a side, bank full and vctrl at its low end
    c_min: float         # F a side, bank empty and vctrl at its high end


def bank_bits(core):
    return sorted({int(varactor.well[len("drive"):]) for varactor in core.varactors if varactor.group == "bank"})


def top_band(core):
    return 2 ** len(bank_bits(core)) - 1


def varactor_bias(varactor, code, vctrl):
    """Gate less well: a set band bit grounds its drive lane, which gives full capacitance."""
    if varactor.group == "bank":
        bit = int(varactor.well[len("drive"):])
        return BANK_GATE if code >> bit & 1 else BANK_GATE - VBANK
    return ANALOG_GATES[varactor.group] - vctrl


def branch_admittance(varactor, devices, wiring, bias, amplitude, f=F_CHAR):
    """One varactor behind its coupling cap, a side, with the extracted wiring and bias resistor of its gate."""
    w = 2 * math.pi * f
    c_couple = varactor.coupling_m * mim_capacitance(
        varactor.coupling_w, varactor.coupling_l, devices.mim_area, devices.mim_perimeter) + wiring.top_plate[varactor.gate]
    c_gate = wiring.gate[varactor.gate]
    y_bias = devices.resistors[varactor.bias]
    c_table = devices.c_lvt if varactor.kind == "lvt" else devices.c_hvt
    g_table = devices.g_lvt if varactor.kind == "lvt" else devices.g_hvt

    c_small = varactor.units * float(np.interp(bias, devices.v_var, c_table)) + c_gate
    swing = amplitude * c_couple / (c_couple + c_small)
    c_var = varactor.units * large_signal_capacitance(devices.v_var, c_table, bias, swing) + c_gate
    # the varactor's own loss is a series resistance, so it grows as f^2
    g_var = varactor.units * large_signal_conductance(devices.v_var, g_table, bias, swing) * (f / F_CHAR) ** 2
    y_gate = g_var + 1j * w * c_var + y_bias
    return 1 / (1 / (1j * w * c_couple) + 1 / y_gate)


def varactor_admittance(core, devices, wiring, code, vctrl, amplitude=V_TANK_MIN, f=F_CHAR):
    """All varactor branches of one side."""
    return sum((branch_admittance(varactor, devices, wiring, varactor_bias(varactor, code, vctrl), amplitude, f)
                for varactor in core.varactors), 0j)


def varactor_network(core, devices, wiring, amplitude=V_TANK_MIN):
    w = 2 * math.pi * F_CHAR
    y_max = varactor_admittance(core, devices, wiring, top_band(core), VCTRL_RANGE[0], amplitude)
    y_min = varactor_admittance(core, devices, wiring, 0, VCTRL_RANGE[1], amplitude)
    return Network(c_max=y_max.imag / w, c_min=y_min.imag / w)


@dataclass
class Design:
    coil: Coil
    c_fixed: float       # F a side: tank-node wiring, coil oxide, loads and their wire
    g_load: float        # S a side at F_CHAR
    network: Network
    devices: Devices
    core: Core
    wiring: Wiring
    pair_runs: object = None     # trim code -> LargeSignal
    pair_ratio: float = 1.0      # the pair's capacitance in oscillation over its balanced-bias value
    q_coil: float = Q_COIL
    tail: float = TAIL_TOP
    v_min: float = V_TANK_MIN
    factor: float = STARTUP_FACTOR

    @property
    def l_half(self):
        return self.coil.l_half

    def c_nmos(self, width):
        return np.interp(width, self.devices.widths, self.devices.c_nmos)

    def gm(self, width):
        return np.exp(np.interp(np.log(width), np.log(self.devices.widths), np.log(self.devices.gm)))

    def gds(self, width):
        return np.exp(np.interp(np.log(width), np.log(self.devices.widths), np.log(self.devices.gds)))

    def parasitic(self, width):
        """C_fixed and the pair in oscillation, whose share of the balanced-bias value is taken
        from the sized pair's large-signal run for every width."""
        return self.c_nmos(width) * self.pair_ratio + self.c_fixed

    def g_tank(self, width, c_var_max):
        """Loss a side of the coil, varactors and loads at maximum varactor capacitance, at the
        small-signal frequency where start-up is judged."""
        f = tank_frequency(self.c_nmos(width) + self.c_fixed + c_var_max, self.l_half)
        y_max = varactor_admittance(self.core, self.devices, self.wiring, top_band(self.core), VCTRL_RANGE[0],
                                    self.v_min, f)
        coil = self.coil.conductance(f, self.q_coil)
        varactor = y_max.real * c_var_max / self.network.c_max
        # the loads sit behind coupling caps too
        load = self.g_load * (f / F_CHAR) ** 2
        return coil + varactor + load

    def g_negative(self, width):
        """Negative conductance of the cross pair a side, gm - gds."""
        return self.gm(width) - self.gds(width)

    def amplitude(self, width, c_var_max):
        """Single-ended amplitude of the current-limited NMOS pair, 2 I R / pi."""
        # The pair's gds is left out: in steady state each device is off for half the cycle
        # and switches the tail current, and its small-signal gds at the balanced bias put the
        # amplitude 24% under the vco bench.
        return 2 * self.tail / (math.pi * self.g_tank(width, c_var_max))

    def startup_ratio(self, width, c_var_max):
        return self.g_negative(width) / self.g_tank(width, c_var_max)

    def pair_admittance(self, trim, amplitude):
        """Large-signal admittance a side of the sized pair at a trim code."""
        if self.pair_runs is None:
            raise ValueError("the design has no large-signal runs of the pair")
        run = self.pair_runs(trim)
        return complex(np.interp(amplitude, run.amplitudes, run.admittance.real),
                       np.interp(amplitude, run.amplitudes, run.admittance.imag))

    def operating_point(self, width, code, vctrl, amplitude, q, trim=None):
        """Frequency, tank loss a side and the pair's conductance at one band, control voltage and amplitude.

        Given a trim code, the pair is the sized one in large signal; without, it keeps its
        balanced-bias admittance.
        """
        w = 2 * math.pi * F_CHAR
        if trim is None:
            y_pair = complex(-self.g_negative(width), w * self.c_nmos(width))
        else:
            y_pair = self.pair_admittance(trim, amplitude)
        c_var = varactor_admittance(self.core, self.devices, self.wiring, code, vctrl, amplitude).imag / w
        f = float(tank_frequency(self.c_fixed + y_pair.imag / w + c_var, self.l_half))
        y_var = varactor_admittance(self.core, self.devices, self.wiring, code, vctrl, amplitude, f)
        g_tank = self.coil.conductance(f, q) + y_var.real + self.g_load * (f / F_CHAR) ** 2
        return f, g_tank, y_pair.real

    def small_signal_frequency(self, width, code, vctrl):
        """Resonance at vanishing amplitude, with the pair at its balanced bias."""
        return self.operating_point(width, code, vctrl, 0.0, self.coil.q27)[0]

    def oscillation(self, width, code, vctrl, trim, q):
        """Amplitude and frequency where the pair's large-signal conductance cancels the tank's loss."""
        def net(amplitude):
            _, g_tank, g_pair = self.operating_point(width, code, vctrl, amplitude, q, trim)
            return g_tank + g_pair

        amplitudes = self.pair_runs(trim).amplitudes
        low, high = amplitudes[0], amplitudes[-1]
        if net(low) >= 0:
            raise ValueError(f"band {code} at {vctrl} V does not start at trim code {trim}")
        if net(high) < 0:
            raise ValueError(f"band {code} at {vctrl} V swings beyond the large-signal runs")
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if net(middle) < 0 else (low, middle)
        amplitude = (low + high) / 2
        return amplitude, self.operating_point(width, code, vctrl, amplitude, q, trim)[0]

    def table_trim(self, width):
        """Trim code of the tuning table, found as the vco testbench finds it.

        The code scales the top code's amplitude at the trim band to v_min, and one run at that
        code refines it.
        """
        trim = TRIM_TOP
        for _ in range(2):
            amplitude, _ = self.oscillation(width, TRIM_BAND, 0.9, trim, self.coil.q27)
            trim = math.floor((TRIM_OFFSET + trim) * self.v_min / amplitude - TRIM_OFFSET + 0.5)
            trim = min(max(trim, 0), TRIM_TOP)
        return trim

    def table_frequency(self, width, code, vctrl, trim):
        return self.oscillation(width, code, vctrl, trim, self.coil.q27)[1]

    def top_amplitude(self, width):
        """Amplitude at the top trim code, band and capacitance, with the coil at q_coil."""
        return self.oscillation(width, top_band(self.core), VCTRL_RANGE[0], TRIM_TOP, self.q_coil)[0]

    # boundaries in the plane of width and maximum varactor capacitance
    def lower_range_limit(self, width, f_low=F_LOW):
        return tank_capacitance(f_low, self.l_half) - self.parasitic(width)

    def upper_range_limit(self, width, f_high=F_HIGH):
        ratio = self.network.c_max / self.network.c_min
        return ratio * (tank_capacitance(f_high, self.l_half) - self.parasitic(width))

    def valid(self, width, c_var_max):
        return self.lower_range_limit(width) <= c_var_max <= min(
            self.upper_range_limit(width), self.amplitude_limit(width), self.startup_limit(width))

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
        return self._largest(width, lambda c: self.startup_ratio(width, c) >= self.factor)


def build_design(core, devices, wiring, coil, load_wire):
    """C_fixed = C_node + C_ox + C_load + C_load,wire; the branch wiring stays in the varactor network."""
    return Design(coil=coil, c_fixed=wiring.node + coil.c_ox + devices.c_load + load_wire, g_load=devices.g_load,
                  network=varactor_network(core, devices, wiring), devices=devices, core=core, wiring=wiring)


# PREDICTED TUNING TABLE
# The same figures as the vco testbench, from the same band table: every band at 0.5, 0.9 and
# 1.3 V, and the oscillator gain by central differences of 0.1 V in the band nearest 4.0 GHz.

KVCO_POINTS = (0.5, 0.9, 1.3)
F_LOCK = 4.0e9


def tuning_figures(design, width):
    codes = range(top_band(design.core) + 1)
    trim = design.table_trim(width)
    table = {vctrl: np.array([design.table_frequency(width, code, vctrl, trim) for code in codes])
             for vctrl in KVCO_POINTS}
    f_low, f_mid, f_high = table[0.5], table[0.9], table[1.3]

    gaps = f_mid[:-1] - f_mid[1:]
    overlap = np.min(100 * (f_high[1:] - f_low[:-1]) / gaps)
    local_step = np.gradient(-f_mid)
    reach = np.min(np.minimum(f_mid - f_low, f_high - f_mid) / local_step)

    lock = int(np.argmin(np.abs(f_mid - F_LOCK)))
    kvco = [(design.table_frequency(width, lock, v + 0.05, trim)
             - design.table_frequency(width, lock, v - 0.05, trim)) / 0.1 / 1e6 for v in KVCO_POINTS]
    return {
        "f_low_ghz": float(f_low.min()) / 1e9,
        "f_high_ghz": float(f_high.max()) / 1e9,
        "overlap_pct": float(overlap),
        "band_reach_step": float(reach),
        "lock_band": lock,
        "trim_table": trim,
        "kvco_05_mhz_v": kvco[0],
        "kvco_09_mhz_v": kvco[1],
        "kvco_13_mhz_v": kvco[2],
        "kvco_ratio": max(kvco) / min(kvco),
    }


# BENCH FIGURES

VCO_KEYS = ("f_low_ghz", "f_high_ghz", "overlap_pct", "band_reach_step", "lock_band", "kvco_05_mhz_v",
            "kvco_09_mhz_v", "kvco_13_mhz_v", "kvco_ratio", "core_conductance_ms", "tank_loss_ms",
            "startup_margin", "margin_f_ghz", "tail_top_ma", "trim_table")
AMPLITUDE_KEYS = ("amp_top_mv",)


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


def bench_figures(logs):
    """The vco and amplitude testbenches' figures from one run each, in either order."""
    found = {}
    for log in logs:
        figures = read_bench_log(log, required=())
        if "f_low_ghz" in figures:
            kind, keys = "vco", VCO_KEYS
        elif "amp_top_mv" in figures:
            kind, keys = "amplitude", AMPLITUDE_KEYS
        else:
            raise ValueError(f"{log} is neither a vco nor an amplitude bench log")
        if kind in found:
            raise ValueError(f"two {kind} bench logs given, the prediction is for one corner")
        missing = [key for key in keys if key not in figures]
        if missing:
            raise ValueError(f"{log} lacks {', '.join(missing)}")
        found[kind] = {key: figures[key] for key in keys}
    if set(found) != {"vco", "amplitude"}:
        raise ValueError("the vco and the amplitude bench logs are both needed")
    return {**found["vco"], **found["amplitude"]}


# COMPARISON

TOLERANCE_PCT = 5.0


def predicted_figures(design, width):
    """The method's figures under the testbenches' names."""
    c_max = design.network.c_max
    f_top = tank_frequency(design.c_nmos(width) + design.c_fixed + c_max, design.l_half)
    loss_without_coil = design.g_tank(width, c_max) - design.coil.conductance(f_top, design.q_coil)
    return {
        **tuning_figures(design, width),
        # the pair and the losses across the tank, differential, are half those of a side
        "core_conductance_ms": float(design.g_negative(width)) / 2 * 1e3,
        "tank_loss_ms": float(loss_without_coil) / 2 * 1e3,
        "startup_margin": float(design.startup_ratio(width, c_max)),
        "margin_f_ghz": design.small_signal_frequency(width, top_band(design.core), VCTRL_RANGE[0]) / 1e9,
        "amp_top_mv": design.top_amplitude(width) * 1e3,
    }


CODES = ("lock_band", "trim_table")


def pair_ratio(design, width):
    """The sized pair's capacitance at the table's trim code and v_min over its balanced-bias value."""
    w = 2 * math.pi * F_CHAR
    return design.pair_admittance(design.table_trim(width), design.v_min).imag / w / float(design.c_nmos(width))


def compare(predicted, bench):
    """Rows of name, model, bench and difference in % for every figure both give; codes get no %."""
    rows = []
    for name, value in predicted.items():
        if name in bench:
            difference = None if name in CODES else 100 * (value - bench[name]) / bench[name]
            rows.append((name, value, bench[name], difference))
    return rows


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
    plan_upper = np.array([design.upper_range_limit(w, PLAN_HIGH) for w in widths]) * 1e15
    plan_lower = np.array([design.lower_range_limit(w, PLAN_LOW) for w in widths]) * 1e15
    axes.plot(widths, plan_upper, "--", color="tab:blue", label=f"tt plan top ({PLAN_HIGH / 1e9:.2f} GHz)")
    axes.plot(widths, plan_lower, "--", color="tab:orange", label=f"tt plan bottom ({PLAN_LOW / 1e9:.2f} GHz)")
    axes.plot(widths, amplitude, label=f"amplitude {design.v_min:.2f} V at {design.tail * 1e3:.1f} mA, Q {design.q_coil:g}")
    axes.plot(widths, startup, label=f"start-up gm - gds = {design.factor:g} g_tank,max")
    axes.plot([width], [c_var_max * 1e15], "k*", markersize=10, label="vco_core")
    axes.set_xscale("log")
    axes.set_ylim(0.5 * c_var_max * 1e15, 1.5 * c_var_max * 1e15)
    axes.set_xlabel("cross-pair width each (um)")
    axes.set_ylabel("varactor capacitance at maximum, a side (fF)")
    axes.set_title("LC VCO design space, tt, kit devices and extracted wiring")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.design_space",
                                     description="valid region of varactor capacitance against cross-pair width, "
                                                 "and the method's figures beside the vco and amplitude benches")
    parser.add_argument("--bench-log", action="append", default=[],
                        help="run.log or run folder of the vco and of the amplitude bench at tt")
    parser.add_argument("--tail-ss-ma", type=float, help="top tail code at ss (default: as at tt)")
    parser.add_argument("--work", type=Path, help="folder for the kit runs (a temporary one by default)")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)

    bench = bench_figures(args.bench_log)
    tail = bench["tail_top_ma"] * 1e-3
    core = read_core()
    wiring = read_wiring({varactor.gate for varactor in core.varactors})
    coil = read_coil()
    load_wire = read_fixture_wire()
    width = core.width
    with tempfile.TemporaryDirectory() as scratch:
        work = args.work or Path(scratch)
        devices, cpu_tt = run_devices(core, "tt", work, tail)
        devices_ss, cpu_ss = run_devices(core, "ss", work, (args.tail_ss_ma or tail * 1e3) * 1e-3)
        design = build_design(core, devices, wiring, coil, load_wire)
        design.tail = tail
        design.pair_runs = large_signal_source(core, devices, wiring, tail, work)
        design.pair_ratio = pair_ratio(design, width)
        predicted = predicted_figures(design, width)
        cpu = cpu_tt + cpu_ss + design.pair_runs.cpu
    network = design.network
    plot(design, width, network.c_max, args.plot)

    terms = {
        "width_um": width,
        "c_nmos_ff": float(design.c_nmos(width)) * 1e15,
        "pair_ratio": design.pair_ratio,
        "c_wire_node_ff": wiring.node * 1e15,
        "c_wire_top_plate_ff": sum(wiring.top_plate.values()) * 1e15,
        "c_wire_gate_ff": sum(wiring.gate.values()) * 1e15,
        "c_wire_tail_ff": wiring.tail * 1e15,
        "c_coil_ox_ff": coil.c_ox * 1e15,
        "c_load_ff": devices.c_load * 1e15,
        "c_load_wire_ff": load_wire * 1e15,
        "c_fixed_ff": design.c_fixed * 1e15,
        "cvar_max_ff": network.c_max * 1e15,
        "cvar_min_ff": network.c_min * 1e15,
        "g_load_ms": devices.g_load * 1e3,
        "tail_ma": tail * 1e3,
        "gm_tt_ms": float(design.gm(width)) * 1e3,
        "gds_tt_ms": float(design.gds(width)) * 1e3,
        "gm_ss_ms": float(np.interp(width, devices_ss.widths, devices_ss.gm)) * 1e3,
        "limit_lower_ff": design.lower_range_limit(width) * 1e15,
        "limit_upper_ff": design.upper_range_limit(width) * 1e15,
        "limit_amplitude_ff": design.amplitude_limit(width) * 1e15,
        "limit_startup_ff": design.startup_limit(width) * 1e15,
        "plan_lower_ff": design.lower_range_limit(width, PLAN_LOW) * 1e15,
        "plan_upper_ff": design.upper_range_limit(width, PLAN_HIGH) * 1e15,
        "sized_point_valid": int(design.valid(width, network.c_max)),
        "cpu_s": cpu,
    }
    for name, value in terms.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    rows = compare(predicted, bench)
    print(f"\n{'figure':<22}{'model':>10}{'bench':>10}{'diff %':>9}")
    for name, model_value, bench_value, difference in rows:
        shown = "" if difference is None else f"{difference:.2f}"
        print(f"{name:<22}{model_value:>10.4g}{bench_value:>10.4g}{shown:>9}")
    beyond = [f"{name} ({difference:+.2f}%)" for name, _, _, difference in rows
              if difference is not None and abs(difference) > TOLERANCE_PCT]
    print(f"\nbeyond {TOLERANCE_PCT:g}%: {', '.join(beyond) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
