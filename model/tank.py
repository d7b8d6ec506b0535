import re
from pathlib import Path

import numpy as np

from model import measure, raw
from model.characterise import (NOISE_FREQS, ROOT, SimulationError, bias_nodeset, codes, noise_density, noise_lines,
                                preamble, printed, top_variant)
from model.supply_paths import PUSH_DROPS, PUSH_SUPPLIES, split_renames


# LOAD ON VCTRL

LOAD_STEP = 0.01         # vctrl step of the running-load runs, V
LOAD_AT = 5e-9           # the step, once the oscillator has started
LOAD_SETTLE = 30e-9      # three time constants of the varactor gates' 10.7 kohm bias
LOAD_READ = 3e-9         # charge averaged over this window, 12 cycles
# The charge needs no exact frequency, so these runs take 25 steps a cycle, half the calibration's.
LOAD_MAX_STEP = 10e-12
LOAD_DROPS = ("pfd", "lock_window", "vctrl_window", "charge_pump", "loop_filter", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime")


def step_capacitance(t, current_up, current_down, t_from, step):
    """Capacitance from the charge that a source delivers on a step up and on a step down.

    The start of the oscillator moves the charge too, by the same amount in both runs, so only the
    difference of the two is read, averaged over the window from t_from to the end.
    """
    t = np.asarray(t, dtype=float)
    if t.size < 3 or np.any(np.diff(t) <= 0) or step <= 0:
        raise ValueError("the step capacitance needs a rising time axis and a positive step")
    charge = [np.concatenate([[0.0], np.cumsum(np.diff(t) * (np.asarray(i)[1:] + np.asarray(i)[:-1]) / 2)])
              for i in (current_up, current_down)]
    keep = t >= t_from
    if keep.sum() < 2:
        raise ValueError(f"no time points after {t_from:.3g} s")
    moved = np.trapezoid((charge[0] - charge[1])[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return float(moved / (2 * step))


def running_load(corner, runner, band, trim, vctrl_points):
    """Capacitance of the oscillator at vctrl while it runs, at each control voltage.

    vctrl is held by a source, which steps by LOAD_STEP up in one run and down in the other once the
    oscillator has started. The charge it delivers, read after the varactor gates have settled
    on their bias resistors, gives the load that the loop sees. The static operating point reads
    a different load, because the varactors' capacitance is averaged over the tank's swing.
    """
    vdd = corner.vdd
    top = top_variant("pll_run", drops=LOAD_DROPS)
    t_stop = LOAD_AT + LOAD_SETTLE + LOAD_READ
    deck = [
        preamble(corner, "* capacitance at vctrl with the oscillator running"),
        (ROOT / "benches/retimer_load.spice").read_text(),
        top,
        "vsupply vdd18 0 dc {vdd}",
        "vcrystal vddx 0 dc {vdd}",
        "vrefsource refsource 0 dc {vdd}",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        ".param vbase=0.9 vstep=0",
        f"vcontrol vctrl 0 pwl(0 {{vbase}} {LOAD_AT} {{vbase}} {LOAD_AT + 100e-12} {{vbase+vstep}})",
        "rfb fb 0 1meg",
        "xpll ref out_p out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 "
        "vdd18 0 0 0 0 0 vdd18 0 0 0 0 0 pll_run",
        "xretimer out_p out_n vddx 0 retimer_load",
        "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        *codes(band, trim, vdd),
        bias_nodeset("xpll.vreg"),
        ".options method=trap",
        ".control",
        "set filetype=binary",
    ]
    runs = [(vctrl, sign) for vctrl in vctrl_points for sign in (1, -1)]
    for index, (vctrl, sign) in enumerate(runs):
        deck += [f"alterparam vbase={vctrl}", f"alterparam vstep={sign * LOAD_STEP}", "reset",
                 f"tran 5p {t_stop:.6e} 0 {LOAD_MAX_STEP}", f"write load_{index}.raw i(vcontrol)", "destroy all"]
    deck += [".endc", ".end"]
    runner.run("running_load", "\n".join(deck) + "\n", "running_load")
    loads = []
    for index in range(0, len(runs), 2):
        up = raw.read(runner.folder / f"load_{index}.raw")
        down = raw.read(runner.folder / f"load_{index + 1}.raw")
        current_down = np.interp(up["time"], down["time"], down["i(vcontrol)"])
        # the source's current flows into its positive terminal, so the circuit takes the opposite
        load = -step_capacitance(up["time"], up["i(vcontrol)"], current_down, LOAD_AT + LOAD_SETTLE, LOAD_STEP)
        if not 0 < load < 10e-12:
            raise SimulationError(f"the running oscillator's load at vctrl {runs[index][0]} V reads {load:.3g} F")
        loads.append(load)
    return np.array(loads)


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


# OSCILLATOR NOISE

KICKS = 20               # phases of the impulse sensitivity
KICK_CYCLES = 6          # cycles from one kick to the next
KICK_SETTLE = 3          # cycles left out after each kick while the amplitude recovers
KICK_CHARGE = 20e-15
KICK_START = 4e-9
STEPS_PER_CYCLE = 200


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
        f"vdd18 0 0 0 0 0 vdd18 0 0 0 0 0 vreg {ports} pll_push",
        "xretimer out_p out_n vddx 0 retimer_load",
        "istart 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        "ikicks 0 xpll.vco_p pwl(" + " ".join(pulses) + ")",
        *codes(band, trim, vdd),
        bias_nodeset(),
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
    top = top_variant("pll_op", drops=("pfd", "lock_window", "vctrl_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4",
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
        "vdd18 0 0 0 0 0 vdd18 0 0 0 0 0 vreg vco_p vco_n vreg_ldo pll_op",
        "vsense vreg_ldo vreg 0",
        "hcore core_current 0 vsense 1",
        "xretimer out_p out_n vddx 0 retimer_load",
        *codes(band, trim, vdd),
        bias_nodeset("vreg"),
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
