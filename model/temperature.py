from pathlib import Path

import numpy as np

from model import cold_start, measure, raw
from model.characterise import ROOT, SimulationError, preamble
from model.decks import OSCILLATOR_DROPS, T_OSC, T_READ, MAX_STEP, Oscillator, oscillator_frequency, run_ngspice
from tests.logic.tracking import BITS, BankSlew, Drift

TEMPERATURES = (-40.0, 27.0, 125.0)
DRIFT_VCTRL = (0.5, 0.9, 1.3)
RAMP_S = 60e-6           # -40 to 125 C, far faster than a die heats, far slower than the loop
HOLD_S = 5e-6            # kept going after the ramp ends
VCTRL_RANGE = (0.5, 1.3)
BUDGET_SHARE = 0.6       # drift over the range against the analog range left beside the lock


# DRIFT OF THE LOCK BAND
def drift_table(corner, band, trim, corner_temperature):
    """Frequency of the band at the trim at each control voltage and temperature, in Hz.

    The runs use the vco bench's fixture (vreg held at 1.35 V, the real bandgap, bias, bank
    driver, core and loads), whose operating point converges at every temperature, while the
    oscillator table's deck stops at tt and -40 C on the regulator and the bandgap's bipolars.
    The corner's own temperature runs first, in the same deck, as the reference of the drift.
    Returns the table, the reference and the CPU seconds.
    """
    fixture = (ROOT / "benches/vco_fixture.spice").read_text().replace("$ROOT", str(ROOT))
    vdd = corner.vdd
    order = [corner_temperature] + sorted((t for t in TEMPERATURES if abs(t - corner_temperature) > 1e-6),
                                          key=lambda t: abs(t - corner_temperature))
    control = [".control", "set filetype=binary", "option method=trap"]
    control += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    control += [f"alter vtrim{bit} dc = {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
    runs = [(temperature, vctrl) for temperature in order for vctrl in DRIFT_VCTRL]
    for index, (temperature, vctrl) in enumerate(runs):
        control += [f"option temp={temperature}", f"alter vctrl_set dc = {vctrl}", f"tran 5p {T_OSC} 0 {MAX_STEP}",
                    f"write drift_{index}.raw v(vco_p) v(vco_n)", "destroy all"]
    control += [".endc", ".end"]
    deck = corner.dir / "drift.sp"
    deck.write_text("\n".join([preamble(corner, "* lock band over temperature on the vco bench's fixture"),
                               fixture] + control) + "\n")
    cpu = run_ngspice(deck, corner.dir / "drift.log", len(runs) * T_OSC)
    table = {}
    for index, (temperature, vctrl) in enumerate(runs):
        data = raw.read(corner.dir / f"drift_{index}.raw")
        keep = data["time"] >= T_READ
        edges = measure.crossings(data["time"][keep], (data["v(vco_p)"] - data["v(vco_n)"])[keep], 0.0, "rise")
        table.setdefault(temperature, []).append(measure.frequency(edges)[0])
    table = {temperature: np.array(values) for temperature, values in table.items()}
    return table, table[corner_temperature], cpu


def drift_model(table, reference):
    """Offset from the corner's temperature at 0.9 V, which the loop model adds to every band."""
    middle = DRIFT_VCTRL.index(0.9)
    return Drift(TEMPERATURES, [table[t][middle] - reference[middle] for t in TEMPERATURES])


def budget_share(drift_v, lock_v):
    """Drift over the range against the analog range from the lock voltage to the nearer end."""
    room = min(lock_v - VCTRL_RANGE[0], VCTRL_RANGE[1] - lock_v)
    return abs(drift_v) / room if room > 0 else np.inf


# CONTROL-VOLTAGE WINDOW
WINDOW_HOLD = 20e-6      # the bandgap starts with vctrl inside the window
WINDOW_RATE = 5e3        # V/s, against the cell's settling under 1 us


def vctrl_window(corner, runner):
    """Thresholds of the window cell with the real bandgap: high rising, high falling, low falling, low rising."""
    turns = [(0.0, 0.9), (WINDOW_HOLD, 0.9)]
    for level in (1.4, 0.4, 0.9):
        turns.append((turns[-1][0] + abs(level - turns[-1][1]) / WINDOW_RATE, level))
    t_stop = turns[-1][0]
    deck = "\n".join([
        preamble(corner, "* control-voltage window with the real bandgap"),
        "vsupply vdd18 0 dc {vdd}",
        "ven en 0 dc {vdd}",
        "xbandgap vbg en vdd18 0 bandgap",
        "vcontrol vctrl 0 pwl(" + " ".join(f"{t:.6g} {v}" for t, v in turns) + ")",
        "xwindow vctrl vbg en vctrl_high vctrl_low vdd18 0 vctrl_window",
        ".control",
        "set filetype=binary",
        f"tran 20n {t_stop:.6g} 0 50n",
        "write window.raw v(vctrl) v(vctrl_high) v(vctrl_low)",
        ".endc",
        ".end",
    ]) + "\n"
    runner.run("vctrl_window", deck, "vctrl_window")
    data = raw.read(runner.folder / "window.raw")
    t, v = data["time"], data["v(vctrl)"]
    level = corner.vdd / 2

    def at(node, direction):
        edges = measure.crossings(t, data[f"v({node})"], level, direction)
        if len(edges) != 1:
            raise SimulationError(f"{node} crosses mid-rail {len(edges)} times {direction} over the window ramp")
        return float(np.interp(edges[0], t, v))

    thresholds = (at("vctrl_high", "rise"), at("vctrl_high", "fall"), at("vctrl_low", "rise"), at("vctrl_low", "fall"))
    high_up, high_down, low_down, low_up = thresholds
    if not (low_down <= low_up < high_down <= high_up):
        raise SimulationError(f"window thresholds out of order: {np.round(thresholds, 4)}")
    return thresholds


# SLOWED BAND STEP
STEP_AT = (5e-6, 125e-6)         # band 7 to 8, then back
STEP_SPAN = 120e-6               # the bank rail recovers from a step in about 20 us
STEP_POINTS = 600                # on a logarithmic grid from 0.1 ns
DRIVE_LEVELS = (0.0, 0.35, 0.45, 0.55, 1.0)    # share of the rail on bit 3's drive


def bank_waveforms(corner, runner):
    """Every drive over a step from band 7 to 8 and back in lock, as shares of vbank.

    The tank's two sides are joined, so it cannot oscillate and the run is cheap, while each
    drive still sees its varactors, their gate resistors and the decoupling in the bias cell.
    Returns the time grid from a step's start and the rising and falling waveform of each bit.
    """
    first, second = STEP_AT
    bits_7 = [1, 1, 1, 0]

    def source(bit):
        before = corner.vdd * bits_7[bit]
        after = corner.vdd - before
        return (f"vband{bit} band{bit} 0 pwl(0 {before} {first} {before} {first + 1e-9} {after} "
                f"{second} {after} {second + 1e-9} {before})")

    t_stop = second + STEP_SPAN
    deck = "\n".join([
        preamble(corner, "* bank drives over a slowed step with the core's varactors as load"),
        "vsupply vdd18 0 dc {vdd}",
        "vreg vreg 0 dc 1.35",
        "vcontrol vctrl 0 dc 0.9",
        "ven en 0 dc {vdd}",
        "vstart start 0 dc 0",
        *[source(bit) for bit in range(BITS)],
        *[f"vtrim{bit} trim{bit} 0 dc {{vdd}}" for bit in range(5)],
        "xbandgap vbg en vdd18 0 bandgap",
        "xbias iref_tail iref_string en vdd18 0 beta_bias",
        "xcoil tank tank vreg coil",
        "xcore tank tank vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 dac_gate bias_high "
        "bias_low bias_bank 0 vco_core",
        "xvco_bias vreg iref_tail iref_string start dac_gate bias_high bias_low bias_bank drive0 drive1 drive2 "
        "drive3 vdd18 0 vco_bias",
        "xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18 0 bank_driver",
        ".nodeset v(bias_high)=1.5 v(bias_bank)=1.15 v(bias_low)=0.75 v(dac_gate)=0.65 v(iref_string)=1.5",
        ".nodeset v(vbank)={vdd} v(drive0)=0 v(drive1)=0 v(drive2)=0 v(drive3)={vdd}",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 1n {t_stop:.6g} 0 100n",
        "write bank_step.raw v(drive0) v(drive1) v(drive2) v(drive3) v(vbank)",
        ".endc",
        ".end",
    ]) + "\n"
    runner.run("bank_step", deck, "bank_step")
    data = raw.read(runner.folder / "bank_step.raw")
    t = data["time"]
    # the drivers switch in tens of ns and the bank rail recovers over microseconds
    grid = np.concatenate([[0.0], np.geomspace(1e-10, STEP_SPAN, STEP_POINTS)])
    rise = np.zeros((BITS, grid.size))
    fall = np.zeros((BITS, grid.size))
    for start, going_up in ((first, [0, 0, 0, 1]), (second, [1, 1, 1, 0])):
        rail = float(np.interp(start, t, data["v(vbank)"]))
        for bit in range(BITS):
            # band bit 8 clears bits 0 to 2, whose drives rise, and sets bit 3, whose drive falls
            wave = np.interp(start + grid, t, data[f"v(drive{bit})"]) / rail
            if going_up[bit]:
                fall[bit] = wave
            else:
                rise[bit] = wave
    return grid, rise, fall


def drive_shares(corner, trim):
    """Share of bit 3's change of capacitance at each drive level, from the running tank's frequency.

    The bank driver is left out and every drive is held by a source: bits 0 to 2 on (0 V), bit 3
    at each level in turn. 1/f^2 is linear in the tank's capacitance.
    """
    extra = [f"vdrive{bit} xpll.drive{bit} 0 dc 0" for bit in range(BITS)]
    oscillator = Oscillator(corner, {}, False, drops=OSCILLATOR_DROPS | {"bank_driver"}, extra=extra)
    control = [".control", "set filetype=binary"]
    control += [f"alter vtrim{bit} dc = {corner.vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
    for index, share in enumerate(DRIVE_LEVELS):
        control += [f"alter vdrive3 dc = {share * corner.vdd}", f"tran 5p {T_OSC} 0 {MAX_STEP}",
                    f"write drive_{index}.raw v(xpll.vco_p) v(xpll.vco_n)", "destroy all"]
    control += [".endc", ".end"]
    deck = corner.dir / "drive_levels.sp"
    deck.write_text("\n".join(oscillator.deck_body() + control) + "\n")
    cpu = run_ngspice(deck, corner.dir / "drive_levels.log", len(DRIVE_LEVELS) * T_OSC)
    f = np.array([oscillator_frequency(raw.read(corner.dir / f"drive_{index}.raw"), T_READ)
                  for index in range(len(DRIVE_LEVELS))])
    inverse = 1 / f**2
    shares = (inverse[0] - inverse) / (inverse[0] - inverse[-1])
    return f, shares, cpu


def bank_slew(corner, runner, trim):
    grid, rise, fall = bank_waveforms(corner, runner)
    f, shares, cpu = drive_shares(corner, trim)
    runner.cpu["drive_levels"] = runner.cpu.get("drive_levels", 0.0) + cpu
    return BankSlew(grid, rise, fall, DRIVE_LEVELS, shares), f


# RAMPS AFTER CALIBRATION
def ramp_specs(params_by_fref, drift, slew, window, folder):
    specs = []
    for fref, params in params_by_fref.items():
        for start, end in ((TEMPERATURES[0], TEMPERATURES[-1]), (TEMPERATURES[-1], TEMPERATURES[0])):
            name = f"ramp_{fref / 1e6:.0f}_{start:+.0f}"
            specs.append({"name": name, "kind": "temperature_ramp", "params": params, "drift": drift,
                          "slew": slew, "window": window, "t_from": start, "t_to": end, "ramp_s": RAMP_S,
                          "hold_s": HOLD_S, "samples": str(Path(folder) / f"{name}.csv")})
    return specs


def ramps(params_by_fref, drift, slew, window, folder):
    """Every ramp in the logic under cocotb around the edge model; returns the case records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = folder / "sim_build"
    cold_start.build(build_dir)
    specs = ramp_specs(params_by_fref, drift, slew, window, folder)
    groups = {folder / "group_a": specs[0::2], folder / "group_b": specs[1::2]}
    records = cold_start.simulate(groups, build_dir)
    for record in records:
        if record["failures"] and record["failures"][0].startswith("not run"):
            raise SimulationError(f"temperature ramp {record['name']}: {record['failures'][0]}")
    return records


def plot(samples_csv, out_png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.genfromtxt(samples_csv, delimiter=",", names=True)
    if data.size == 0:
        raise SimulationError(f"no samples in {samples_csv}")
    t = data["time_us"]
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True, dpi=100)
    for axis, name, label in zip(axes, ("temperature_c", "band", "vctrl_v", "phase_error_ps"),
                                 ("temperature (C)", "band", "vctrl (V)", "fb - ref (ps)")):
        axis.plot(t, data[name], drawstyle="steps-post" if name == "band" else "default")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[2].axhline(VCTRL_RANGE[0], color="grey", linewidth=0.8, linestyle="--")
    axes[2].axhline(VCTRL_RANGE[1], color="grey", linewidth=0.8, linestyle="--")
    axes[3].axhline(100, color="grey", linewidth=0.8, linestyle="--")
    axes[3].axhline(-100, color="grey", linewidth=0.8, linestyle="--")
    axes[-1].set_xlabel("time from enable (us)")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out_png)
    plt.close(figure)
