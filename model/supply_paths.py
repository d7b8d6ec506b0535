import numpy as np

from model import measure, raw
from model.characterise import (ROOT, SimulationError, bias_nodeset, codes, preamble, printed, read_columns,
                                top_variant)
from model.decks import oscillator_frequency


# DIVIDER AND FEEDBACK EDGE

DIVIDER_STEP = 0.02      # supply steps, V
PHASE_STEP = 25e-12      # oscillator phase steps, s
PHASE_RAMP = 200e-12
LEADS = (0.2, 0.45, 0.7, 0.95, 1.2)   # each phase step's lead on the fb edge it aims at, ns
TANK_AMPLITUDE = 0.45
DIVIDER_DROPS = ("bandgap", "ldo", "beta_bias", "charge_pump", "vco_core", "vco_bias", "coil", "bank_driver",
                 "peak_detector", "amp_comparator", "cml_buffer", "vctrl_window")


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
        f"{' '.join(f'trim{bit}' for bit in range(5))} vdd18 0 0 0 0 rst_b vdd18 0 0 wide_nc 0 0 vco_p vco_n vreg pll_divider",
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
PUSH_DROPS = ("ldo", "pfd", "lock_window", "vctrl_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime")
# Without a shunt the operating point with the phase detector, pump and CMOS dividers does not
# converge at ff, because their flops have no unique state and the retimer's clock inputs float
# once the dividers are gone. The oscillator's own decks leave the same blocks out.
SPLIT_DROPS = ("pfd", "lock_window", "vctrl_window", "charge_pump", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime")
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
    top = top_variant("pll_split", drops=SPLIT_DROPS, ports=("vbank", "vreg"),
                      renames=split_renames({"xldo": {"vreg": "vreg_ldo"}}))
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
        f"vdd18 0 0 0 0 0 vdd18 0 0 wide_nc 0 0 vbank vreg {ports} vreg_ldo pll_split",
        "rwide wide_nc 0 1meg",
        "vsense vreg_ldo vreg 0",
        "xretimer out_p out_n vddx 0 retimer_load",
        *codes(band, trim, vdd),
        bias_nodeset("vreg"),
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


def pushing(corner, runner, band, trim, vctrl):
    """Frequency per volt of vreg and of each split supply, near DC and within a few nanoseconds.

    The DC figure comes from a run whose supply is raised from its operating point, the fast one
    from a step at PUSH_AT inside the run, which the filters of the bias, bank and buffer do not
    pass yet. Returns {path: (dc Hz/V, fast Hz/V)} and the base frequency.
    """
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
        f"vdd18 0 0 0 0 0 vdd18 0 0 0 0 0 vreg {ports} pll_push",
        "xretimer out_p out_n vddx 0 retimer_load",
        "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        *codes(band, trim, vdd),
        bias_nodeset(),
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
