import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# One thread a run, and the kit's model cards need HSPICE compatibility.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A 1 Tohm shunt on every node lets the operating point of the whole oscillator converge at ff,
# where gmin and source stepping failed in the kit varactor's cosh. It adds no measurable
# current, and its noise is twelve orders below the tank's.
SHUNT = ".options rshunt=1e12"

PUMP_VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
FILTER_FREQS = (1e4, 1e8)
PUMP_PULSE = 2e-9        # fb shifted by this much leaves one source alone on
EDGE = 200e-12           # crystal buffer input edges
T_FIRST = 2.5e-9


class SimulationError(RuntimeError):
    pass


# RUNS

class Runner:
    """Runs decks in the corner's folder and keeps their CPU time by part."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def run(self, name, text, part):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        before = os.times()
        with open(log, "w") as log_file:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=log_file, stderr=subprocess.STDOUT)
        after = os.times()
        seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu[part] = self.cpu.get(part, 0.0) + seconds
        content = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
        # Range warnings and recovered gmin steps are normal for the kit; these are not.
        problem = re.search(r"simulation\(s\) aborted|timestep too small|no such vector|"
                            r"error on line|could not find a valid modelname|unknown subckt|measure.*failed",
                            content, re.I)
        if problem:
            raise SimulationError(f"ngspice reported '{problem.group(0)}' in {deck.name}, see {log}")
        return content


def printed(log, names):
    """Values of 'name = number' lines; a missing or garbled value fails."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not hits:
            raise SimulationError(f"the log has no value of {name}")
        text = hits[-1]
        if not re.fullmatch(NUMBER, text):
            raise SimulationError(f"{name} = {text} is not a number")
        value = float(text)
        if not np.isfinite(value):
            raise SimulationError(f"{name} = {text} is not finite")
        values[name] = value
    return values


def read_columns(path, columns):
    """Numbers written by wrdata; every row must hold exactly the columns asked for."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.fullmatch(NUMBER, fields[0]):
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns where {columns} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: garbled number") from None
    if not rows:
        raise SimulationError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or infinite values")
    return table


def kit_cell(name):
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
    return match.group(0)


def preamble(corner, title):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        kit_cell("sky130_fd_sc_hd__inv_2"),
        (ROOT / "benches/crystal_buffer.spice").read_text(),
    ])


def top_variant(name, drops=(), ports=(), renames=None):
    """circuits/pll.spice as subcircuit NAME, with blocks dropped, inner nets made ports and nets renamed.

    renames maps an instance name to {net: new net} on that instance alone; each new net and each
    of ports is added to the end of the port list. Wire capacitors left on a net that nothing
    else touches are dropped, because such a node has no DC path.
    """
    renames = renames or {}
    lines = []
    for line in (ROOT / "circuits/pll.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt pll ")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise SimulationError("circuits/pll.spice holds no single .subckt pll ... .ends")
    start, end = heads[0], ends[-1]
    added = list(dict.fromkeys(list(ports) + [new for nets in renames.values() for new in nets.values()]))
    header = lines[start].split()
    kept, found, seen = [], set(), set()
    for line in lines[start + 1:end]:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX":
            cell = [field for field in fields if "=" not in field][-1]
            if cell in drops:
                found.add(cell)
                continue
            if fields[0] in renames:
                nets = renames[fields[0]]
                absent = set(nets) - set(fields[1:-1])
                if absent:
                    raise SimulationError(f"instance {fields[0]} of circuits/pll.spice has no net {sorted(absent)}")
                seen.add(fields[0])
                fields = [fields[0]] + [nets.get(field, field) for field in fields[1:-1]] + [fields[-1]]
                line = " ".join(fields)
        kept.append(line)
    missing = (set(drops) - found) | (set(renames) - seen)
    if missing:
        raise SimulationError(f"circuits/pll.spice has no instance of {sorted(missing)}")
    used = set(header[2:]) | set(added)
    for line in kept:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX":
            used.update(field for field in fields[1:-1] if "=" not in field)
    body = []
    for line in kept:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "cC" and not set(fields[1:3]) - {"vss", "0"} <= used:
            continue
        body.append(line)
    return "\n".join([" ".join([".subckt", name] + header[2:] + added)] + body + [f".ends {name}"]) + "\n"


def codes(band, trim, vdd):
    lines = [f"vband{bit} band{bit} 0 dc {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    return lines + [f"vtrim{bit} trim{bit} 0 dc {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]


# LOOP FILTER

def fit_filter(freq, admittance):
    """R, C1, C2 of R + C1 in series with C2 across, from the admittance at the vctrl node.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in a = R C1, b = C1 + C2 and
    c = R C1 C2, so the fit is one weighted least-squares solve.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size != y.size or freq.size < 3:
        raise ValueError("the filter fit needs at least 3 frequencies, each with one admittance")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))) or np.any(freq <= 0):
        raise ValueError("the filter fit needs positive frequencies and finite admittances")
    s = 2j * np.pi * freq
    weight = 1 / np.abs(y)
    matrix = np.column_stack([-s * y, s, s**2]) * weight[:, None]
    target = y * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
    a, b, c = solution / scale
    if a <= 0 or b <= 0 or c <= 0:
        raise ValueError(f"the admittance does not fit R, C1 and C2 (a {a:.3g}, b {b:.3g}, c {c:.3g})")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError(f"the fit gives C1 = {c1:.3g} F")
    return a / c1, c1, c2


def filter_model(corner, runner, load_vctrl=0.9):
    """R, C1 and C2 of loop_filter at the corner, and the capacitance of the pump and oscillator at vctrl.

    The load is the pump (sources on, switches open) and the oscillator's varactor wells at their
    operating point, read as the extra capacitance at vctrl at 1 MHz.
    """
    vdd = corner.vdd
    top = top_variant("pll_load", drops=("pfd", "lock_window", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime"),
                      ports=("up", "up_b", "dn", "dn_b"))
    deck = [
        preamble(corner, "* loop filter admittance, alone and with its loads"),
        (ROOT / "benches/retimer_load.spice").read_text(),
        top,
        "vsupply vdd18 0 dc {vdd}",
        "* FILTER ALONE",
        "iprobe 0 vctrl_a dc 0 ac 1",
        "rdc_a vctrl_a hold_a 1g",
        f"vhold_a hold_a 0 dc {load_vctrl}",
        "xfilter_a vctrl_a 0 loop_filter",
        "* PUMP AND OSCILLATOR AS LOADS",
        "* The switches are held open and the tank at its operating point.",
        "iprobe_b 0 vctrl_b dc 0 ac 1",
        "rdc_b vctrl_b hold_b 1g",
        f"vhold_b hold_b 0 dc {load_vctrl}",
        "vref_tie ref 0 dc 0",
        "xpll ref out_p out_n amp_low vctrl_b fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        "vdd18 0 0 0 vdd18 0 vdd18 0 0 0 0 vdd18 0 vdd18 pll_load",
        "xretimer out_p out_n vdd18 0 retimer_load",
        "rfb fb 0 1meg",
        *codes(8, 16, vdd),
        SHUNT,
        ".control",
        "ac dec 10 1k 1g",
        "let y_a = 1/v(vctrl_a)",
        "let y_b = 1/v(vctrl_b)",
        "wrdata filter_ac.txt y_a y_b",
        ".endc",
        ".end",
    ]
    runner.run("filter", "\n".join(deck) + "\n", "filter")
    table = read_columns(runner.folder / "filter_ac.txt", 6)
    freq = table[:, 0]
    alone = table[:, 1] + 1j * table[:, 2]
    loaded = table[:, 4] + 1j * table[:, 5]
    if not np.allclose(table[:, 3], freq):
        raise SimulationError("filter_ac.txt: the two admittances are on different frequencies")
    band = (freq >= FILTER_FREQS[0]) & (freq <= FILTER_FREQS[1])
    r, c1, c2 = fit_filter(freq[band], alone[band])
    at = int(np.argmin(np.abs(freq - 1e6)))
    c_load = float(np.imag(loaded[at] - alone[at]) / (2 * np.pi * freq[at]))
    if c_load < 0:
        raise SimulationError(f"the load at vctrl reads {c_load:.3g} F")
    return {"r": r, "c1": c1, "c2": c2, "c_load": c_load}


# PHASE DETECTOR AND PUMP

def pump_fixture(corner, offset_param="dt", extra=(), fref=None):
    """Crystal buffers into the PFD and pump; fb lags ref by dt."""
    tper = 1 / (fref or corner.fref)
    width = tper / 2 - EDGE
    return [
        "vsupply vdd18 0 dc {vdd}",
        "vdriver vdrv 0 dc {vdd}",
        "vbgsrc bgsrc 0 dc 1.2",
        "rbg bgsrc vbg 10k",
        "cbg vbg 0 1p",
        f".param {offset_param}=0 vctrl=0.9",
        f"vrefsrc refsrc 0 pulse({{vdd}} 0 {T_FIRST} {EDGE} {EDGE} {width} {tper})",
        f"vfbsrc fbsrc 0 pulse({{vdd}} 0 {{{T_FIRST}+{offset_param}}} {EDGE} {EDGE} {width} {tper})",
        "xrefdrv refsrc ref vdrv 0 crystal_buffer",
        "xfbdrv fbsrc fb vdrv 0 crystal_buffer",
        "cw_ref ref 0 10f",
        "cw_fb fb 0 10f",
        "xpfd ref fb up up_b dn dn_b vdd18 0 pfd",
        "xpump up up_b dn dn_b vctrl vbg 0 vdd18 vdd18 0 charge_pump",
        *extra,
        ".ic v(xpfd.y_up)={vdd} v(xpfd.y_dn)={vdd}",
        ".options method=trap reltol=1e-4",
    ]


def pump_model(corner, runner, vctrl_points=PUMP_VCTRL):
    """Up and down currents at each vctrl, the reset pulse and the PFD's delay, as pump.sp measures them."""
    tper = 1 / corner.fref
    tcycle = T_FIRST + tper
    tstop = tcycle + 4e-9
    tmax = tper / 200
    deck = [preamble(corner, "* pump currents against vctrl, reset pulse and phase detector delay")]
    deck += pump_fixture(corner, extra=["xfilter vctrl 0 loop_filter", "vmeas vctrl 0 dc {vctrl}"])
    control = [".control"]
    for index, vctrl in enumerate(vctrl_points):
        for side, shift in (("up", PUMP_PULSE), ("dn", -PUMP_PULSE)):
            window = (tcycle + 0.8e-9, tcycle + 1.8e-9) if side == "up" else (tcycle - 1.2e-9, tcycle - 0.2e-9)
            control += [f"alterparam vctrl={vctrl}", f"alterparam dt={shift}", "reset",
                        f"tran 10p {tstop} 0 {tmax}",
                        f"meas tran i{side}{index} avg i(vmeas) from={window[0]} to={window[1]}",
                        f"print i{side}{index}"]
    # both pulses at dt = 0 give the reset pulse, and the ref edge to up gives the delay
    half = corner.vdd / 2
    control += ["alterparam vctrl=0.9", "alterparam dt=0", "reset", f"tran 10p {tstop} 0 {tmax}",
                f"meas tran wup trig v(up) val={half} td={tcycle - 1e-9} rise=1 targ v(up) val={half} td={tcycle - 1e-9} fall=1",
                f"meas tran wdn trig v(dn) val={half} td={tcycle - 1e-9} rise=1 targ v(dn) val={half} td={tcycle - 1e-9} fall=1",
                f"meas tran tpfd trig v(ref) val={half} td={tcycle - 1e-9} rise=1 targ v(up) val={half} td={tcycle - 1e-9} rise=1",
                "print wup wdn tpfd", ".endc", ".end"]
    log = runner.run("pump", "\n".join(deck + control) + "\n", "pump")
    names = [f"{side}{index}" for index in range(len(vctrl_points)) for side in ("iup", "idn")]
    values = printed(log, names + ["wup", "wdn", "tpfd"])
    icp_up = np.array([values[f"iup{index}"] for index in range(len(vctrl_points))])
    icp_dn = np.array([-values[f"idn{index}"] for index in range(len(vctrl_points))])
    if np.any(icp_up <= 0) or np.any(icp_dn <= 0):
        raise SimulationError(f"a pump current has the wrong sign: up {icp_up}, down {icp_dn}")
    for name in ("wup", "wdn", "tpfd"):
        if values[name] <= 0:
            raise SimulationError(f"{name} = {values[name]:.3g} s")
    return {"vctrl": np.array(vctrl_points, dtype=float), "icp_up": icp_up, "icp_dn": icp_dn,
            "t_reset": min(values["wup"], values["wdn"]), "t_pfd": values["tpfd"]}


# OSCILLATOR

TRIM_CODES = (0, 8, 16, 24, 31)
SEARCH_BAND = 8
TUNING_VCTRL = (0.4, 0.65, 0.9, 1.15, 1.4)
TRIP = 0.40              # detector trip amplitude; the table keeps amplitudes as margin above it


def trim_table(codes, frequencies, margins):
    """Every code's frequency and detector margin by linear interpolation, and the search trim.

    The search trim is the lowest code whose margin stays above zero, which is where the
    calibration ends after it has backed off one step from the first code with amp_low.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("trim codes must increase and be at least two")
    if not len(frequencies) == len(margins) == codes.size:
        raise ValueError("each trim code needs one frequency and one margin")
    every = np.arange(32)
    frequency = np.interp(every, codes, frequencies)
    margin = np.interp(every, codes, margins)
    above = np.flatnonzero(margin > 0)
    if above.size == 0:
        raise ValueError("the amplitude stays below the trip at every trim code")
    return frequency, margin, int(above[0])


def lock_band(band_frequencies, target):
    band_frequencies = np.asarray(band_frequencies, dtype=float)
    if band_frequencies.size != 16 or np.any(np.diff(band_frequencies) >= 0):
        raise ValueError("the 16 band frequencies must fall with the code")
    return int(np.argmin(np.abs(band_frequencies - target)))


def oscillator_table(oscillator, target):
    """Trim sweep on the search band, every band at the search trim and the tuning of the lock band.

    One tuning curve serves every band, because the analog varactor adds the same capacitance to
    each, so the other bands follow from their 0.9 V frequencies.
    """
    sweep = oscillator.run([(SEARCH_BAND, code, 0.9) for code in TRIM_CODES])
    frequency, margin, trim = trim_table(TRIM_CODES, [f for f, _ in sweep], [m for _, m in sweep])
    bands = oscillator.run([(band, trim, 0.9) for band in range(16)])
    f_bands = np.array([f for f, _ in bands])
    band = lock_band(f_bands, target)
    tuning = iter(oscillator.run([(band, trim, v) for v in TUNING_VCTRL if v != 0.9]))
    curve = np.array([f_bands[band] if v == 0.9 else next(tuning)[0] for v in TUNING_VCTRL])
    return {"trim": trim, "trim_frequency": frequency, "trim_margin": margin, "f_bands": f_bands,
            "vctrl": np.array(TUNING_VCTRL), "band": band, "curve": curve}


# DIVIDER AND FEEDBACK EDGE

DIVIDER_STEP = 0.02      # supply steps, V
PHASE_STEP = 25e-12      # oscillator phase steps, s
PHASE_RAMP = 200e-12
LEADS = (0.2, 0.45, 0.7, 0.95, 1.2)   # each phase step's lead on the fb edge it aims at, ns
TANK_AMPLITUDE = 0.45
DIVIDER_DROPS = ("bandgap", "ldo", "beta_bias", "charge_pump", "vco_core", "vco_bias", "coil", "bank_driver",
                 "peak_detector", "amp_comparator", "cml_buffer")


def divider_deck(corner, title, t_stop, t_vdd=1.0, t_vreg=1.0, delay_points=((0.0, 0.0),)):
    """The divider chain of circuits/pll.spice from a sine tank through 200 ohm, into the PFD."""
    vdd = corner.vdd
    fvco = 32 * corner.fref
    tper = 1 / corner.fref
    delay = " ".join(f"{t:.6e} {d:.6e}" for t, d in delay_points)
    return "\n".join([
        preamble(corner, title),
        f"vdd18 vdd18 0 pwl(0 0 1n {vdd} {t_vdd} {vdd} {t_vdd + 100e-12} {vdd + DIVIDER_STEP})",
        f"vclean vclean 0 pwl(0 0 1n {vdd})",
        f"vreg vreg 0 pwl(0 0 1n 1.35 {t_vreg} 1.35 {t_vreg + 100e-12} {1.35 + DIVIDER_STEP})",
        f"vdelay delay 0 pwl({delay})",
        f"bop vco_p_src vreg v = {TANK_AMPLITUDE}*sin(2*pi*{fvco}*(time - v(delay)))",
        f"bon vco_n_src vreg v = -{TANK_AMPLITUDE}*sin(2*pi*{fvco}*(time - v(delay)))",
        "rop vco_p_src vco_p 200",
        "ron vco_n_src vco_n 200",
        top_variant("pll_divider", drops=DIVIDER_DROPS, ports=("vco_p", "vco_n", "vreg")),
        f"xpll ref out_p out_n amp_low vctrl fb {' '.join(f'band{bit}' for bit in range(4))} "
        f"{' '.join(f'trim{bit}' for bit in range(5))} vdd18 0 0 0 0 rst_b vdd18 0 0 wide_nc vco_p vco_n vreg pll_divider",
        "rwide wide_nc 0 1meg",
        "vhold vctrl 0 dc 0.9",
        "ramp_low amp_low 0 1meg",
        "rout_p out_p 0 1meg",
        "rout_n out_n 0 1meg",
        *codes(8, 16, vdd),
        f"vrst rst_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)",
        "xrst rst_drive 0 0 vclean vclean rst_b sky130_fd_sc_hd__inv_2",
        f"vref ref_src 0 pulse(0 {vdd} 3n 200p 200p {tper / 2 - 200e-12} {tper})",
        "xxtal ref_src ref vclean 0 crystal_buffer",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 5p {t_stop} 0 {1 / fvco / 50}",
        "write divider.raw v(vdd18) v(fb) v(xpll.xpfd.fb_in) v(xpll.xpfd.ref_in)",
        ".endc",
        ".end",
    ]) + "\n"


def rail_edges(data, name):
    """Rising crossings of a vdd18 signal through half the rail as it is at that moment."""
    from model import measure
    return measure.crossings(data["time"], data[name] - data["v(vdd18)"] / 2, 0.0, "rise")


def step_fractions(shifts, step):
    """Share of each phase step that reached its fb edge, from the cumulative shift of each edge.

    An edge j carries every earlier step in full, and its own step as far as the oscillator had
    moved when the edge's causal cycle passed.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size == 0 or not np.all(np.isfinite(shifts)):
        raise ValueError("shifts must be a list of numbers")
    if step <= 0:
        raise ValueError("the step must be positive")
    return shifts / step - np.arange(shifts.size)


def latency(leads, fractions):
    """Lead at which half a step reaches its edge: the delay from the oscillator phase to fb."""
    leads = np.asarray(leads, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if leads.size != fractions.size or leads.size < 2 or np.any(np.diff(leads) <= 0):
        raise ValueError("latency needs increasing leads, one fraction each")
    if fractions[0] >= 0.5 or fractions[-1] <= 0.5:
        raise ValueError(f"the step fractions {np.round(fractions, 2)} do not cross one half "
                         f"between leads {leads[0]:.3g} and {leads[-1]:.3g} s")
    index = int(np.flatnonzero(fractions > 0.5)[0])
    x0, x1 = leads[index - 1], leads[index]
    y0, y1 = fractions[index - 1], fractions[index]
    return float(x0 + (0.5 - y0) * (x1 - x0) / (y1 - y0))


def divider_model(corner, runner):
    """fb at the PFD per volt of vdd18 and of vreg, and the delay from oscillator phase to the fb pin."""
    from model import raw
    tper = 1 / corner.fref
    t_vdd, t_vreg = 38e-9, 54e-9
    deck = divider_deck(corner, "* divider chain with supply steps", t_vreg + 12e-9, t_vdd, t_vreg)
    runner.run("divider_supply", deck, "divider")
    data = raw.read(runner.folder / "divider.raw")
    fb = rail_edges(data, "v(xpll.xpfd.fb_in)")
    gradient = np.gradient(data["v(xpll.xpfd.fb_in)"], data["time"])
    slew = float(np.median(np.interp(fb[fb > 20e-9], data["time"], gradient)))
    ref = rail_edges(data, "v(xpll.xpfd.ref_in)")
    pins = rail_edges(data, "v(fb)")

    def skew(after, before):
        chosen = fb[(fb > after) & (fb < before)]
        if chosen.size == 0:
            raise SimulationError(f"no fb edge between {after:.3g} and {before:.3g} s")
        edge = chosen[0] if before - after < tper * 1.5 else chosen[-1]
        nearest = ref[np.argmin(np.abs(ref - edge))]
        return edge, edge - nearest

    edge_a, skew_a = skew(t_vdd - 2 * tper, t_vdd - tper)
    edge_b, skew_b = skew(t_vdd - tper, t_vdd)
    edge_c, skew_c = skew(t_vdd + 1e-9, t_vdd + 1e-9 + tper)
    edge_d, skew_d = skew(t_vreg + 1e-9, t_vreg + 1e-9 + tper)
    drift = (skew_b - skew_a) / round((edge_b - edge_a) / tper)
    sens_vdd18 = (skew_c - skew_b - drift * round((edge_c - edge_b) / tper)) / DIVIDER_STEP
    sens_vreg = (skew_d - skew_c - drift * round((edge_d - edge_c) / tper)) / DIVIDER_STEP

    # PHASE STEPS
    # Each step leads the fb edge that it aims at by one of LEADS; the edges come from the
    # supply run, which is the same circuit up to its first step.
    first = pins[pins > 20e-9]
    if first.size == 0:
        raise SimulationError("no fb edge after 20 ns in the divider run")
    targets = first[0] + tper * np.arange(1, len(LEADS) + 1)
    points = [(0.0, 0.0)]
    for index, (target, lead) in enumerate(zip(targets, LEADS)):
        centre = target - lead * 1e-9
        points += [(centre - PHASE_RAMP / 2, index * PHASE_STEP), (centre + PHASE_RAMP / 2, (index + 1) * PHASE_STEP)]
    deck = divider_deck(corner, "* divider chain with oscillator phase steps", targets[-1] + 1e-9,
                        t_vdd=1.0, t_vreg=1.0, delay_points=points)
    runner.run("divider_phase", deck, "divider")
    data = raw.read(runner.folder / "divider.raw")
    stepped = rail_edges(data, "v(fb)")
    shifts = []
    for target in targets:
        nearest = stepped[np.argmin(np.abs(stepped - target))]
        if abs(nearest - target) > 0.3 * tper:
            raise SimulationError(f"no fb edge near {target:.4g} s in the phase-step run")
        shifts.append(nearest - target)
    fractions = step_fractions(shifts, PHASE_STEP)
    delay = latency(np.array(LEADS) * 1e-9, fractions)
    return {"fb_vdd18": sens_vdd18, "fb_vreg": sens_vreg, "t_divider": delay, "fb_slew": slew,
            "step_fractions": fractions}


# NULL OFFSET AND REFERENCE SPUR

NULL_PROBES = (-30e-12, 30e-12)   # fb offsets whose net charges give the null by a line
PUMP_STEP = 0.02
SPUR_PERIODS = 6


def null_offset(offsets, charges):
    """fb - ref at which the net charge of a cycle is zero, on the line through two probes."""
    (t0, t1), (q0, q1) = offsets, charges
    if t1 <= t0:
        raise ValueError("the probe offsets must increase")
    if q1 == q0:
        raise ValueError("the net charge does not move with the offset")
    # fb later leaves up on longer, so the charge into vctrl must rise with the offset
    if q1 < q0:
        raise ValueError(f"the net charge falls with the offset ({q0:.3g} C to {q1:.3g} C), a swapped pump")
    return t0 - q0 * (t1 - t0) / (q1 - q0)


def fundamental(t, v, period, t_end):
    """Amplitude of the component at 1/period of v over the period ending at t_end, less its drift."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 8 or np.any(np.diff(t) <= 0):
        raise ValueError("fundamental needs a rising time axis with one value each")
    if t_end - period < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise ValueError("the period lies outside the waveform")
    grid = np.linspace(t_end - period, t_end, 2049)
    values = np.interp(grid, t, v)
    values = values - np.linspace(values[0], values[-1], grid.size)
    phase = 2 * np.pi * (grid - grid[0]) / period
    cosine = np.trapezoid(values * np.cos(phase), grid) * 2 / period
    sine = np.trapezoid(values * np.sin(phase), grid) * 2 / period
    return float(np.hypot(cosine, sine))


def net_charges(corner, runner, fref, vctrl, offsets, vdds, tag, part, steps_per_period=400):
    """Net charge into vctrl over one reference cycle, with the pump held at vctrl, at each (offset, vdd)."""
    tper = 1 / fref
    q_from = T_FIRST + tper - 2e-9
    tstop = q_from + tper + 0.5e-9
    deck = [preamble(corner, "* net charge of one cycle of the PFD and pump")]
    deck += pump_fixture(corner, extra=["xfilter vctrl 0 loop_filter", "vmeas vctrl 0 dc {vctrl}"], fref=fref)
    deck = [line.replace("vsupply vdd18 0 dc {vdd}", "vsupply vdd18 0 dc {vdd_pump}") for line in deck]
    deck.insert(1, f".param vdd_pump={corner.vdd}")
    control = [".control", f"alterparam vctrl={vctrl}"]
    for index, (offset, vdd) in enumerate(zip(offsets, vdds)):
        control += [f"alterparam dt={offset:.6e}", f"alterparam vdd_pump={vdd}", "reset",
                    f"tran 10p {tstop} 0 {tper / steps_per_period:.4e}",
                    f"meas tran q{index} integ i(vmeas) from={q_from} to={q_from + tper}", f"print q{index}"]
    control += [".endc", ".end"]
    log = runner.run(tag, "\n".join(deck + control) + "\n", part)
    values = printed(log, [f"q{index}" for index in range(len(offsets))])
    return [values[f"q{index}"] for index in range(len(offsets))]


def pump_null(corner, runner, fref, vctrl, tag="null", part="spur"):
    """Static offset (fb - ref at zero net charge) with the pump held at vctrl, and the charge per second of offset."""
    charges = net_charges(corner, runner, fref, vctrl, NULL_PROBES, (corner.vdd,) * 2, tag, part)
    offset = null_offset(NULL_PROBES, charges)
    slope = (charges[1] - charges[0]) / (NULL_PROBES[1] - NULL_PROBES[0])
    return offset, slope


def offset_per_volt(charge_low, charge_high, slope, step):
    """Movement of the null offset per volt of supply, from the charges at the null before and after the step."""
    if slope <= 0:
        raise ValueError("the net charge must rise with the offset")
    if step == 0:
        raise ValueError("the supply step must not be zero")
    return -(charge_high - charge_low) / slope / step


def pump_supply_sensitivity(corner, runner, fref, vctrl, step=PUMP_STEP):
    """Null offset per volt of vdd18 at vctrl, from the charge at the null with fine time steps.

    At the usual steps of a period / 400 the step noise of the charge is worth about 1 ps, as
    much as the shift, so the two runs at the null take ten times finer steps.
    """
    offset, slope = pump_null(corner, runner, fref, vctrl, tag="offset_null", part="supply")
    low, high = net_charges(corner, runner, fref, vctrl, (offset, offset), (corner.vdd, corner.vdd + step),
                            "offset_step", "supply", steps_per_period=4000)
    return offset_per_volt(low, high, slope, step)


def vctrl_ripple(corner, runner, fref, vctrl, offset, c_load, tag="spur"):
    """Ripple amplitude at fref on vctrl in lock, fb held at the null offset, with the filter and its load.

    The oscillator's load on vctrl is carried as its measured small-signal capacitance. With the
    oscillator blocks themselves in the deck (cross pair taken out), a run took 25 s for each
    reference instead of 5 s, because the tank's ringing held the steps short, and the spur at tt
    and 125 MHz came out 0.8 dB higher (-81.3 against -82.1 dBc).
    """
    tper = 1 / fref
    tstop = T_FIRST + SPUR_PERIODS * tper
    deck = [preamble(corner, "* control voltage ripple in lock")]
    deck += pump_fixture(corner, extra=["xfilter vctrl 0 loop_filter", "cw_vctrl vctrl 0 8f",
                                        f"cload vctrl 0 {c_load:.6e}"], fref=fref)
    deck = [line.replace(".param dt=0 vctrl=0.9", f".param dt={offset:.6e}") for line in deck]
    deck += [f".ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}",
             ".control", "set filetype=binary", f"tran 10p {tstop} 0 {tper / 400}",
             "write spur.raw v(vctrl)", ".endc", ".end"]
    runner.run(tag, "\n".join(deck) + "\n", "spur")
    from model import raw
    data = raw.read(runner.folder / "spur.raw", ["v(vctrl)"])
    t_end = T_FIRST + (SPUR_PERIODS - 0.5) * tper
    last = fundamental(data["time"], data["v(vctrl)"], tper, t_end)
    before = fundamental(data["time"], data["v(vctrl)"], tper, t_end - tper)
    if abs(last - before) > 0.2 * max(last, before):
        raise SimulationError(f"the ripple at {fref / 1e6:.0f} MHz has not settled: {before:.3g} V, then {last:.3g} V")
    return last


# SUPPLY PATHS

PUSH_STEP = 0.1          # supply step of the pushing runs, V
PUSH_TIME = 8e-9
PUSH_READ = 4e-9
PUSH_AT = 2e-9
PUSH_SUPPLIES = {        # path: instances of circuits/pll.spice whose vdd18 it carries
    "bias": ("xbias", "xvco_bias"),
    "bank": ("xbank",),
    "buffer": ("xbuffer",),
    "detector": ("xpeak", "xcomparator"),
}
# small currents forced into bias nodes of the core give the frequency per volt of each
INJECTIONS = {"dac_gate": 20e-9, "bias_high": 100e-9, "bias_bank": 100e-9, "bias_low": 100e-9}
PUSH_DROPS = ("ldo", "pfd", "lock_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime")
BIAS_PROBES = ("i(vsense)", "v(xpll.bias_high)", "v(xpll.bias_low)", "v(xpll.bias_bank)")
BUFFER_PROBE = "v(xpll.xbuffer.input_bias)"


def split_renames(extra=None):
    renames = {}
    for path, instances in PUSH_SUPPLIES.items():
        for instance in instances:
            renames[instance] = {"vdd18": f"vdd_{path}"}
    for instance, nets in (extra or {}).items():
        renames.setdefault(instance, {}).update(nets)
    return renames


def ratio(low, high):
    """Transfer at the ripple frequency as a share of the transfer near DC."""
    if low == 0:
        raise SimulationError("a supply path has no transfer near DC")
    return complex(high) / complex(low)


def worst_ratio(pairs):
    """The largest of several ratios, each (near DC, at the ripple frequency)."""
    ratios = [ratio(low, high) for low, high in pairs]
    if not ratios:
        raise ValueError("no transfers given")
    return max(ratios, key=abs)


def supply_transfers(corner, runner, ripple_hz, band, trim, vctrl):
    """Complex transfers at ripple_hz of every supply path, by small-signal runs at the operating point.

    The regulator's is vreg per volt of vdd18. The others are each path's slow part as a share of
    its DC transfer: the worst of the core current and the varactor taps for the bias path, the
    bank rail, the buffer's filtered input bias, and 1 for the detector, which has no filter.
    """
    vdd = corner.vdd
    top = top_variant("pll_split", ports=("vbank", "vreg"), renames=split_renames({"xldo": {"vreg": "vreg_ldo"}}))
    sources = ["vdd18"] + [f"vdd_{path}" for path in PUSH_SUPPLIES]
    ports = " ".join(f"vdd_{path}" for path in PUSH_SUPPLIES)
    deck = [
        preamble(corner, "* small-signal transfers from each supply path"),
        (ROOT / "benches/retimer_load.spice").read_text(),
        top,
        *[f"v{name} {name} 0 dc {vdd} ac 0" for name in sources],
        "vcrystal vddx 0 dc {vdd}",
        "vrefsource refsource 0 dc {vdd}",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        f"vcontrol vctrl_source 0 dc {vctrl}",
        "rcontrol vctrl_source vctrl 1meg",
        "rfb fb 0 1meg",
        f"xpll ref out_p out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        f"vdd18 0 0 0 0 0 vdd18 0 0 wide_nc vbank vreg {ports} vreg_ldo pll_split",
        "rwide wide_nc 0 1meg",
        "vsense vreg_ldo vreg 0",
        "xretimer out_p out_n vddx 0 retimer_load",
        *codes(band, trim, vdd),
        SHUNT,
        ".control",
    ]
    probes = ("v(vreg)",) + BIAS_PROBES + ("v(vbank)", BUFFER_PROBE)
    for index, name in enumerate(sources):
        deck += [f"alter @v{other}[acmag] = {1 if other == name else 0}" for other in sources]
        deck += [f"ac dec 1 1k {ripple_hz}", f"wrdata supply_ac_{index}.txt {' '.join(probes)}"]
    deck += [".endc", ".end"]
    runner.run("supply_ac", "\n".join(deck) + "\n", "supply")
    tables = {}
    for index, name in enumerate(sources):
        table = read_columns(runner.folder / f"supply_ac_{index}.txt", 3 * len(probes))
        if table.shape[0] < 2 or abs(table[-1, 0] / ripple_hz - 1) > 1e-3 or abs(table[0, 0] / 1e3 - 1) > 1e-3:
            raise SimulationError(f"supply_ac_{index}.txt does not run from 1 kHz to {ripple_hz:.4g} Hz")
        table = table[[0, -1]]
        values = {probe: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, probe in enumerate(probes)}
        tables[name] = values
    regulator = complex(tables["vdd18"]["v(vreg)"][1])
    bias = worst_ratio([tables["vdd_bias"][probe] for probe in BIAS_PROBES])
    bank = ratio(*tables["vdd_bank"]["v(vbank)"])
    buffer = ratio(*tables["vdd_buffer"][BUFFER_PROBE])
    return {"regulator": regulator, "vreg_dc": complex(tables["vdd18"]["v(vreg)"][0]),
            "bias": bias, "bank": bank, "buffer": buffer, "detector": 1 + 0j}


def oscillator_frequency(data, t_from):
    from model import measure
    t = data["time"]
    keep = t >= t_from
    edges = measure.crossings(t[keep], (data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"])[keep], 0.0, "rise")
    return measure.frequency(edges)[0]


def pushing(corner, runner, band, trim, vctrl):
    """Frequency per volt of vreg and of each split supply, near DC and within a few nanoseconds.

    The DC figure comes from a run whose supply is raised from its operating point, the fast one
    from a step at PUSH_AT inside the run, which the filters of the bias, bank and buffer do not
    pass yet. Returns {path: (dc Hz/V, fast Hz/V)} and the base frequency.
    """
    from model import raw
    vdd = corner.vdd
    top = top_variant("pll_push", drops=PUSH_DROPS, ports=("vreg",), renames=split_renames())
    sources = ["vreg"] + [f"vdd_{path}" for path in PUSH_SUPPLIES]
    nominal = {name: (1.35 if name == "vreg" else vdd) for name in sources}
    ports = " ".join(f"vdd_{path}" for path in PUSH_SUPPLIES)
    deck = [
        preamble(corner, "* oscillator frequency against each supply"),
        (ROOT / "benches/retimer_load.spice").read_text(),
        top,
        "vsupply vdd18 0 dc {vdd}",
        ".param " + " ".join(f"dc_{name}=0 fast_{name}=0" for name in sources),
        ".param " + " ".join(f"inject_{node}=0" for node in INJECTIONS),
        *[f"iinject_{node} 0 xpll.{node} dc {{inject_{node}}}" for node in INJECTIONS],
        *[f"v{name} {name} 0 pwl(0 {{{nominal[name]}+dc_{name}}} {PUSH_AT} {{{nominal[name]}+dc_{name}}} "
          f"{PUSH_AT + 100e-12} {{{nominal[name]}+dc_{name}+fast_{name}}})" for name in sources],
        "vcrystal vddx 0 dc {vdd}",
        "vrefsource refsource 0 dc {vdd}",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        f"vcontrol vctrl_source 0 dc {vctrl}",
        "rcontrol vctrl_source vctrl 1meg",
        "rfb fb 0 1meg",
        f"xpll ref out_p out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        f"vdd18 0 0 0 0 0 vdd18 0 0 0 vreg {ports} pll_push",
        "xretimer out_p out_n vddx 0 retimer_load",
        "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        *codes(band, trim, vdd),
        SHUNT,
        ".options method=trap",
        ".control",
        "set filetype=binary",
    ]
    # vreg has no filter, and a fast step of it rings the tank's amplitude for longer than the run
    cases = [None] + [("dc", name) for name in sources] + [("fast", name) for name in sources[1:]]
    cases += [("inject", node) for node in INJECTIONS]
    probes = " ".join(f"v(xpll.{node})" for node in INJECTIONS)
    for index, case in enumerate(cases):
        deck += [f"alterparam {kind}_{name}={PUSH_STEP if case == (kind, name) else 0}"
                 for name in sources for kind in ("dc", "fast")]
        deck += [f"alterparam inject_{node}={INJECTIONS[node] if case == ('inject', node) else 0}"
                 for node in INJECTIONS]
        deck += ["reset", f"tran 5p {PUSH_TIME} 0 5p", f"write push_{index}.raw v(xpll.vco_p) v(xpll.vco_n) {probes}",
                 "destroy all"]
    deck += [".endc", ".end"]
    runner.run("push", "\n".join(deck) + "\n", "supply")
    runs = [raw.read(runner.folder / f"push_{index}.raw") for index in range(len(cases))]
    frequencies = [oscillator_frequency(data, PUSH_READ) for data in runs]
    base = frequencies[0]
    count = len(sources)
    dc = {name: (frequencies[1 + k] - base) / PUSH_STEP for k, name in enumerate(sources)}
    result = {"vreg": (dc["vreg"], dc["vreg"])}
    for k, name in enumerate(sources[1:]):
        result[name[4:]] = (dc[name], (frequencies[1 + count + k] - base) / PUSH_STEP)
    first = 2 * count
    for k, node in enumerate(INJECTIONS):
        probe = f"v(xpll.{node})"
        data = runs[first + k]
        keep = data["time"] >= PUSH_READ
        moved = float(np.mean(data[probe][keep]) - np.mean(runs[0][probe][runs[0]["time"] >= PUSH_READ]))
        if abs(moved) < 1e-4:
            raise SimulationError(f"forcing {INJECTIONS[node]:.3g} A into {node} moved it by {moved * 1e3:.3f} mV")
        result[node] = ((frequencies[first + k] - base) / moved,) * 2
    return result, base


def path_sensitivity(dc, fast, slow_ratio):
    """Complex frequency per volt at the ripple frequency: the fast part as it is, the slow part filtered."""
    return complex(fast) + (complex(dc) - complex(fast)) * complex(slow_ratio)


# OSCILLATOR NOISE

KICKS = 20               # phases of the impulse sensitivity
KICK_CYCLES = 6          # cycles from one kick to the next
KICK_SETTLE = 3          # cycles left out after each kick while the amplitude recovers
KICK_CHARGE = 20e-15
KICK_START = 4e-9
STEPS_PER_CYCLE = 200
NOISE_FREQS = (1e4, 1e5, 1e6, 1e7, 4e7)


def crossing_phases(times, crossings):
    """Phase in cycles of each time after the last rising crossing before it."""
    crossings = np.asarray(crossings, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(crossings, times) - 1
    if np.any(index < 0) or np.any(index + 1 >= crossings.size):
        raise ValueError("a time lies outside the crossings")
    return (times - crossings[index]) / (crossings[index + 1] - crossings[index])


def kick_phase_shifts(crossings, kicks, period, settle=KICK_SETTLE):
    """Lasting phase shift (rad, positive for an advance) of each kick from the crossings around it.

    Between kicks the crossings lie on a line; both windows share one slope, and the step in the
    intercept at the kick is the shift.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must increase")
    bounds = np.concatenate([[kicks[0] - (kicks[1] - kicks[0] if kicks.size > 1 else 6 * period)], kicks,
                             [kicks[-1] + (kicks[-1] - kicks[-2] if kicks.size > 1 else 6 * period)]])
    shifts = []
    for k, kick in enumerate(kicks):
        before = crossings[(crossings > bounds[k] + settle * period) & (crossings < kick)]
        after = crossings[(crossings > kick + settle * period) & (crossings < bounds[k + 2])]
        if before.size < 2 or after.size < 2:
            raise ValueError(f"too few crossings around the kick at {kick:.4g} s")
        n_before = np.round((before - before[0]) / period)
        n_after = np.round((after - before[0]) / period)
        rows = np.concatenate([n_before, n_after])
        design = np.column_stack([rows, np.concatenate([np.zeros(before.size), np.ones(after.size)]),
                                  np.ones(rows.size)])
        (slope, step, _), *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        shifts.append(-2 * np.pi * step / slope)
    return np.array(shifts)


def on_grid(phases, values, count):
    """Values at phases in cycles, resampled onto count equal phases by periodic interpolation."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    grid = np.arange(count) / count
    return np.interp(grid, phases, values, period=1.0)


def core_devices(corner):
    """Device lines of vco_core in the netlist that is simulated, continuation lines joined."""
    text = Path(corner.netlist).read_text()
    match = re.search(r"^\.subckt vco_core\b.*?^\.ends[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"{corner.netlist} holds no vco_core")
    joined = re.sub(r"\n\+", " ", match.group(0))
    return joined.splitlines()


def is_cross(line):
    """A cross-pair device: gate on one tank node, one end on the other, in schematic or extracted form."""
    fields = line.split("$")[0].split()
    if len(fields) < 6 or fields[0][0].lower() not in "xm" or "nfet" not in fields[5].lower():
        return False
    drain, gate, source = (field.lower() for field in fields[1:4])
    tank = {"vco_p", "vco_n"}
    if gate not in tank:
        return False
    other = (tank - {gate}).pop()
    return (drain == other) != (source == other)


def cross_device(corner):
    """Model and sizes of one side of the cross pair, summed over its fingers, from the simulated netlist."""
    sides = {}
    for line in core_devices(corner):
        if is_cross(line):
            fields = line.split("$")[0].split()
            sides.setdefault(fields[2].lower(), []).append(fields)
    if set(sides) != {"vco_p", "vco_n"}:
        raise SimulationError("vco_core has no cross pair between vco_p and vco_n")
    fields = sides["vco_n"]
    models = {entry[5] for entry in fields}
    if len(models) != 1:
        raise SimulationError(f"the cross pair uses more than one model: {sorted(models)}")
    width = fingers = 0.0
    lengths = set()
    for entry in fields:
        values = dict(item.lower().split("=", 1) for item in entry[6:] if "=" in item)
        count = float(values.get("m", 1)) * float(values.get("mult", 1))
        width += float(values["w"]) * count
        fingers += float(values.get("nf", 1)) * count
        lengths.add(round(float(values["l"]), 4))
    if len(lengths) != 1:
        raise SimulationError(f"the cross pair has more than one length: {sorted(lengths)}")
    return models.pop(), f"w={width:.4g} l={lengths.pop():.4g} nf={int(round(fingers))}"


def isf_run(corner, runner, band, trim, vctrl, period):
    """One transient with KICKS charge kicks into vco_p; the ISF on a grid of phases and the cycle's bias points."""
    from model import measure, raw
    vdd = corner.vdd
    top = top_variant("pll_push", drops=PUSH_DROPS, ports=("vreg",), renames=split_renames())
    ports = " ".join(f"vdd_{path}" for path in PUSH_SUPPLIES)
    kicks = KICK_START + period * (KICK_CYCLES * np.arange(KICKS) + np.arange(KICKS) / KICKS + 0.5)
    current = KICK_CHARGE / 10e-12
    pulses = ["0 0"]
    for t in kicks:
        pulses.append(f"{t:.6e} 0 {t + 1e-12:.6e} {current:.6e} {t + 11e-12:.6e} {current:.6e} {t + 12e-12:.6e} 0")
    t_stop = kicks[-1] + KICK_CYCLES * period
    deck = [
        preamble(corner, "* impulse sensitivity of the oscillator by charge kicks"),
        (ROOT / "benches/retimer_load.spice").read_text(),
        top,
        "vsupply vdd18 0 dc {vdd}",
        "vvreg vreg 0 dc 1.35",
        *[f"vvdd_{path} vdd_{path} 0 dc {{vdd}}" for path in PUSH_SUPPLIES],
        "vcrystal vddx 0 dc {vdd}",
        "vrefsource refsource 0 dc {vdd}",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        f"vcontrol vctrl_source 0 dc {vctrl}",
        "rcontrol vctrl_source vctrl 1meg",
        "rfb fb 0 1meg",
        f"xpll ref out_p out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        f"vdd18 0 0 0 0 0 vdd18 0 0 0 vreg {ports} pll_push",
        "xretimer out_p out_n vddx 0 retimer_load",
        "istart 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        "ikicks 0 xpll.vco_p pwl(" + " ".join(pulses) + ")",
        *codes(band, trim, vdd),
        SHUNT,
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 1p {t_stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}",
        "write isf.raw v(xpll.vco_p) v(xpll.vco_n) v(xpll.xcore.tail)",
        ".endc",
        ".end",
    ]
    runner.run("isf", "\n".join(deck) + "\n", "noise")
    data = raw.read(runner.folder / "isf.raw")
    t = data["time"]
    diff = data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"]
    crossings = measure.crossings(t, diff, 0.0, "rise")
    measured_period = float(np.median(np.diff(crossings[crossings > KICK_START])))
    shifts = kick_phase_shifts(crossings, kicks, measured_period)
    phases = crossing_phases(kicks + 5e-12, crossings)
    shift_grid = on_grid(phases, shifts, KICKS)

    # bias points over the last free cycle before the first kick
    last = crossings[crossings < kicks[0]][-2:]
    if last.size < 2:
        raise SimulationError("no whole cycle before the first kick")
    grid = last[0] + (last[1] - last[0]) * np.arange(KICKS) / KICKS
    points = {name: np.interp(grid, t, data[name]) for name in ("v(xpll.vco_p)", "v(xpll.vco_n)", "v(xpll.xcore.tail)")}
    amplitude = float(np.max(np.abs(np.interp(np.linspace(last[0], last[1], 200), t, diff)))) / 2
    return {"shift": shift_grid, "period": measured_period, "amplitude": amplitude,
            "vd": points["v(xpll.vco_p)"], "vg": points["v(xpll.vco_n)"], "vs": points["v(xpll.xcore.tail)"]}


def white_and_corner(low_f, low, high):
    """White level and flicker corner of a density that falls as 1/f to a floor."""
    if high <= 0:
        return 0.0, 0.0
    return high, max(0.0, low_f * (low / high - 1))


def device_noise(corner, runner, vd, vg, vs):
    """Drain current noise (A^2/Hz, white part) and flicker corner of xcross_p at each bias point."""
    model, sizes = cross_device(corner)
    deck = [
        "* drain current noise of the cross-pair device at the bias points of one cycle",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vd d_source 0 dc 1",
        "vsense d_source d 0",
        "vg g 0 dc 1 ac 1",
        "vs s 0 dc 0",
        f"xm d g s 0 {model} {sizes}",
        "hout out 0 vsense 1",
        ".control",
    ]
    for index, (d, g, s) in enumerate(zip(vd, vg, vs)):
        deck += [f"alter vd dc = {d:.6f}", f"alter vg dc = {g:.6f}", f"alter vs dc = {s:.6f}",
                 "noise v(out) vg dec 1 1e4 1e9", "setplot previous",
                 f"let low{index} = onoise_spectrum[0]^2", f"let high{index} = onoise_spectrum[4]^2",
                 f"print low{index} high{index}", "destroy all"]
    deck += [".endc", ".end"]
    log = runner.run("device_noise", "\n".join(deck) + "\n", "noise")
    names = [f"{kind}{index}" for index in range(len(vd)) for kind in ("low", "high")]
    values = printed(log, names)
    white = np.array([values[f"high{index}"] for index in range(len(vd))])
    low = np.array([values[f"low{index}"] for index in range(len(vd))])
    if np.any(white < 0) or np.any(low < 0):
        raise SimulationError("a device noise density is negative")
    corners = [white_and_corner(1e4, lo, hi)[1] for lo, hi in zip(low, white)]
    weights = white / white.sum() if white.sum() > 0 else np.full(white.size, 1 / white.size)
    return white, float(np.sum(np.array(corners) * weights))


def noise_lines(output, source, name, start, stop, per_decade=10):
    return [f"noise {output} {source} dec {per_decade} {start} {stop}", "setplot previous",
            f"wrdata {name}.txt onoise_spectrum", "setplot previous"]


def noise_density(folder, name, freqs):
    """onoise_spectrum written by noise_lines, squared and read at freqs by log-log interpolation."""
    table = read_columns(Path(folder) / f"{name}.txt", 2)
    f, density = table[:, 0], table[:, 1] ** 2
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if np.any(freqs < f[0] * (1 - 1e-6)) or np.any(freqs > f[-1] * (1 + 1e-6)):
        raise SimulationError(f"{name}.txt runs from {f[0]:.4g} to {f[-1]:.4g} Hz, short of {freqs}")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(freqs), np.log(f), np.log(np.maximum(density, floor))))


def quiet_core(corner):
    """vco_core from the netlist that is simulated, without its cross pair, as vco_core_quiet."""
    lines = core_devices(corner)
    kept = [line for line in lines if not is_cross(line)]
    if len(lines) - len(kept) < 2:
        raise SimulationError("vco_core holds no cross pair to take out")
    kept[0] = re.sub(r"^\.subckt vco_core", ".subckt vco_core_quiet", kept[0], flags=re.I)
    kept[-1] = ".ends vco_core_quiet"
    return "\n".join(kept)


def oscillator_op_deck(corner, title, band, trim, vctrl, quiet=False):
    """The oscillator blocks of circuits/pll.spice at their operating point, vreg from the regulator."""
    vdd = corner.vdd
    top = top_variant("pll_op", drops=("pfd", "lock_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4",
                                       "fb_retime"),
                      ports=("vreg", "vco_p", "vco_n"), renames={"xldo": {"vreg": "vreg_ldo"}})
    if quiet:
        top = re.sub(r"^(xcore .*) vco_core$", r"\1 vco_core_quiet", top, flags=re.M)
        if "vco_core_quiet" not in top:
            raise SimulationError("circuits/pll.spice has no xcore line to quieten")
    return [
        preamble(corner, title),
        (ROOT / "benches/retimer_load.spice").read_text(),
        quiet_core(corner) if quiet else "",
        top,
        "vsupply vdd18 0 dc {vdd} ac 1",
        "vcrystal vddx 0 dc {vdd}",
        "vrefsource refsource 0 dc {vdd}",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        f"vcontrol vctrl_source 0 dc {vctrl}",
        "rcontrol vctrl_source vctrl 1meg",
        "rfb fb 0 1meg",
        "xpll ref out_p out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        "vdd18 0 0 0 0 0 vdd18 0 0 0 vreg vco_p vco_n vreg_ldo pll_op",
        "vsense vreg_ldo vreg 0",
        "hcore core_current 0 vsense 1",
        "xretimer out_p out_n vddx 0 retimer_load",
        *codes(band, trim, vdd),
        SHUNT,
    ]


def tank_noise(corner, runner, band, trim, vctrl, f0):
    """Differential noise current of the tank and its loads at f0 (A^2/Hz), with the cross pair taken out."""
    deck = oscillator_op_deck(corner, "* tank noise without the cross pair", band, trim, vctrl, quiet=True)
    deck += ["iac vco_n vco_p dc 0 ac 1", ".control",
             f"ac lin 1 {f0} {f0}", "let zr = real(v(vco_p) - v(vco_n))", "let zi = imag(v(vco_p) - v(vco_n))",
             "print zr zi", *noise_lines("v(vco_p, vco_n)", "iac", "tank_noise", f0 / 1.01, f0 * 1.01, 200),
             ".endc", ".end"]
    log = runner.run("tank_noise", "\n".join(deck) + "\n", "noise")
    values = printed(log, ["zr", "zi"])
    values["vn2"] = float(noise_density(runner.folder, "tank_noise", f0)[0])
    z2 = values["zr"] ** 2 + values["zi"] ** 2
    if values["zr"] <= 0 or z2 == 0:
        raise SimulationError(f"the tank impedance at {f0:.4g} Hz reads {values['zr']:.4g} + j{values['zi']:.4g} ohm")
    return values["vn2"] / z2, values["zr"]


def bias_noise(corner, runner, band, trim, vctrl, freqs=NOISE_FREQS):
    """Noise of the core current (A^2/Hz) and of vreg (V^2/Hz) at freqs, and the current of one trim unit."""
    deck = oscillator_op_deck(corner, "* noise of the tail current and of vreg", band, trim, vctrl)
    control = [".control", "op", "let icore0 = i(vsense)", "print icore0"]
    up = min(trim + 1, 31)
    control += [f"alter vtrim{bit} dc = {corner.vdd if (up >> bit) & 1 else 0}" for bit in range(5)]
    control += ["op", "let icore1 = i(vsense)", "print icore1"]
    control += [f"alter vtrim{bit} dc = {corner.vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
    for kind, output in (("core", "v(core_current)"), ("vreg", "v(vreg)")):
        control += noise_lines(output, "vsupply", f"{kind}_noise", min(freqs) / 1.01, max(freqs) * 1.3)
    control += [".endc", ".end"]
    log = runner.run("bias_noise", "\n".join(deck + control) + "\n", "noise")
    values = printed(log, ["icore0", "icore1"])
    unit = abs(values["icore1"] - values["icore0"]) / (up - trim) if up != trim else 0.0
    if unit == 0:
        raise SimulationError("one trim code does not move the core current")
    core = noise_density(runner.folder, "core_noise", freqs)
    vreg = noise_density(runner.folder, "vreg_noise", freqs)
    return {"core": core, "vreg": vreg, "unit": unit}


def pump_noise(corner, runner, fref, vctrl, freqs=NOISE_FREQS):
    """Output noise current of the pump with both sources on (A^2/Hz) at freqs."""
    deck = [preamble(corner, "* pump output noise with both sources on")]
    deck += [
        "vsupply vdd18 0 dc {vdd} ac 1",
        "vbgsrc bgsrc 0 dc 1.2",
        "rbg bgsrc vbg 10k",
        "cbg vbg 0 1p",
        "vup up 0 dc {vdd}",
        "vup_b up_b 0 dc 0",
        "vdn dn 0 dc {vdd}",
        "vdn_b dn_b 0 dc 0",
        "xpump up up_b dn dn_b vctrl vbg 0 vdd18 vdd18 0 charge_pump",
        f"vmeas vctrl_hold 0 dc {vctrl}",
        "vsense vctrl vctrl_hold 0",
        "hout out 0 vsense 1",
        ".control",
    ]
    deck += noise_lines("v(out)", "vsupply", "pump_noise", min(freqs) / 1.01, max(freqs) * 1.3)
    deck += [".endc", ".end"]
    runner.run("pump_noise", "\n".join(deck) + "\n", "noise")
    return noise_density(runner.folder, "pump_noise", freqs)


def buffer_time_noise(corner, runner):
    """Voltage noise density (V^2/Hz, 1 MHz to 20 GHz) at the PFD's feedback input stage, biased where it switches."""
    half = corner.vdd / 2
    body = [
        preamble(corner, "* noise of the phase detector's input stage at its threshold"),
        "vsupply vdd18 0 dc {vdd}",
        "vref ref 0 dc 0",
        "vfb fb 0 dc 0.9 ac 1",
        "xpfd ref fb up up_b dn dn_b vdd18 0 pfd",
    ]
    # a coarse sweep and the measure's interpolation; a fine sweep took a minute at ff
    control = [".control", f"dc vfb 0.3 {corner.vdd - 0.3:.3f} 0.01", f"meas dc vth when v(xpfd.fb_in)={half} cross=1",
               "print vth", ".endc", ".end"]
    log = runner.run("pfd_threshold", "\n".join(body + control) + "\n", "noise")
    vth = printed(log, ["vth"])["vth"]
    control = [".control", f"alter vfb dc = {vth:.6f}",
               *noise_lines("v(xpfd.fb_in)", "vfb", "pfd_noise", 1e6, 2e10, 20), ".endc", ".end"]
    runner.run("pfd_noise", "\n".join(body + control) + "\n", "noise")
    table = read_columns(runner.folder / "pfd_noise.txt", 2)
    return table[:, 0], table[:, 1] ** 2



def edge_time_variance(freq, density, slew, vdd):
    """Variance (s^2) of an edge's time from the output noise of a stage at its threshold.

    The stage sits at its threshold only for the edge's own duration, so the noise is integrated
    from 1/(pi t_edge) upward, with t_edge = vdd / slew, and divided by the slew squared.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if slew <= 0 or vdd <= 0:
        raise ValueError("slew and vdd must be positive")
    if freq.size != density.size or freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ValueError("the noise spectrum must rise in frequency and hold no negative density")
    start = slew / (np.pi * vdd)
    keep = freq >= start
    if keep.sum() < 2:
        raise ValueError(f"the spectrum ends below {start:.4g} Hz")
    return float(np.trapezoid(density[keep], freq[keep])) / slew**2



# START-UP WAVEFORMS

STARTUP_COLUMNS = ("vreg", "vbank", "bias_high", "bias_bank", "bias_low", "dac_gate", "vbg", "vctrl")
T_ENABLE = 100e-9        # en rises in the start-up deck


class Waveform:
    """A tabulated function of time, held at its end values outside the table."""

    def __init__(self, times, values):
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.times.size != self.values.size or self.times.size < 2 or np.any(np.diff(self.times) < 0):
            raise ValueError("a waveform needs rising times, one value each")

    def __call__(self, t):
        return float(np.interp(t, self.times, self.values))


def startup_waves(corner, runner):
    """Runs the text of benches/startup.sp at the corner and reads its waveforms and settled values."""
    lines = (ROOT / "benches/startup.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise SimulationError("benches/startup.sp is empty")
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}"] + lines[1:]
    log = runner.run("startup", "\n".join(deck) + "\n", "cold_start")
    path = runner.folder / "startup_waves.txt"
    if not path.is_file():
        raise SimulationError(f"the start-up deck wrote no {path.name}, see startup.log")
    table = read_columns(path, 1 + len(STARTUP_COLUMNS))
    waves = {name: table[:, 1 + k] for k, name in enumerate(STARTUP_COLUMNS)}
    waves["time"] = table[:, 0]
    finals = printed(log, ["vreg_final_v", "vbank_final_v", "gate_final_v"])
    return waves, finals


def startup_offset(waves, sensitivities, hold_until=0.0):
    """Frequency offset (Hz) against time since en from each node's distance to its end value.

    Before hold_until the offset is held at its value there. The logic does not count the
    oscillator while start is high, and far from their end values the nodes leave the range
    in which a sensitivity measured at the operating point holds.
    """
    t = np.asarray(waves["time"], dtype=float)
    total = np.zeros(t.size)
    for node, per_volt in sensitivities.items():
        values = np.asarray(waves[node], dtype=float)
        total += per_volt * (values - values[-1])
    keep = t >= T_ENABLE
    since = t[keep] - T_ENABLE
    total = total[keep]
    total[since < hold_until] = np.interp(hold_until, since, total)
    return Waveform(since, total)
