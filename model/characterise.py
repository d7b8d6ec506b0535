import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.decks import ROOT, SPICEINIT, codes, kit_cell

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PUMP_VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
FILTER_FREQS = (1e4, 1e8)
PUMP_PULSE = 2e-9        # fb shifted by this much leaves one source alone on
EDGE = 200e-12           # crystal buffer input edges
T_FIRST = 2.5e-9
NOISE_FREQS = (1e4, 1e5, 1e6, 1e7, 4e7)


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
        problem = re.search(r"simulation\(s\) aborted|timestep too small|no such vector|source stepping failed|"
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


# The operating point of the oscillator's bias blocks does not converge at ff from zero, where the
# first iterations overflow the kit varactor's cosh, so it starts near the settled values.
BIAS_START = {"bias_high": 1.5, "bias_bank": 1.15, "bias_low": 0.75, "dac_gate": 0.65, "iref_string": 1.5,
              "vbg": 1.2}


def bias_nodeset(vreg=None):
    """.nodeset on the bias nets inside xpll, and on vreg where the regulator drives it."""
    values = [f"v(xpll.{net})={value}" for net, value in BIAS_START.items()]
    if vreg:
        values.append(f"v({vreg})=1.35")
    return ".nodeset " + " ".join(values)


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
    operating point, read as the extra capacitance at vctrl at 1 MHz. The pump's share is read
    alone too, because running_load gives the oscillator's share while it runs.
    """
    vdd = corner.vdd
    top = top_variant("pll_load", drops=("pfd", "lock_window", "vctrl_window", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime"),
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
        "vdd18 0 0 0 vdd18 0 vdd18 0 0 0 0 0 0 vdd18 0 vdd18 pll_load",
        "xretimer out_p out_n vdd18 0 retimer_load",
        "rfb fb 0 1meg",
        *codes(8, 16, vdd),
        bias_nodeset("xpll.vreg"),
        "* PUMP ALONE",
        "iprobe_c 0 vctrl_c dc 0 ac 1",
        "rdc_c vctrl_c hold_c 1g",
        f"vhold_c hold_c 0 dc {load_vctrl}",
        "xfilter_c vctrl_c 0 loop_filter",
        "xbandgap_c vbg_c vdd18 vdd18 0 bandgap",
        "xpump_c 0 vdd18 0 vdd18 vctrl_c vbg_c 0 vdd18 vdd18 0 charge_pump",
        ".control",
        "ac dec 10 1k 1g",
        "let y_a = 1/v(vctrl_a)",
        "let y_b = 1/v(vctrl_b)",
        "let y_c = 1/v(vctrl_c)",
        "wrdata filter_ac.txt y_a y_b y_c",
        ".endc",
        ".end",
    ]
    runner.run("filter", "\n".join(deck) + "\n", "filter")
    table = read_columns(runner.folder / "filter_ac.txt", 9)
    freq = table[:, 0]
    alone = table[:, 1] + 1j * table[:, 2]
    loaded = table[:, 4] + 1j * table[:, 5]
    pump = table[:, 7] + 1j * table[:, 8]
    if not (np.allclose(table[:, 3], freq) and np.allclose(table[:, 6], freq)):
        raise SimulationError("filter_ac.txt: the admittances are on different frequencies")
    band = (freq >= FILTER_FREQS[0]) & (freq <= FILTER_FREQS[1])
    r, c1, c2 = fit_filter(freq[band], alone[band])
    at = int(np.argmin(np.abs(freq - 1e6)))
    c_load = float(np.imag(loaded[at] - alone[at]) / (2 * np.pi * freq[at]))
    c_pump = float(np.imag(pump[at] - alone[at]) / (2 * np.pi * freq[at]))
    if c_load < 0 or not 0 < c_pump < c_load:
        raise SimulationError(f"the load at vctrl reads {c_load:.3g} F, of which the pump {c_pump:.3g} F")
    return {"r": r, "c1": c1, "c2": c2, "c_load": c_load, "c_pump": c_pump}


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


# NOISE OF THE PUMP AND PHASE DETECTOR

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
