import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import measure, raw

ROOT = Path(__file__).resolve().parent.parent
N_DIV = 32
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = [
    "bandgap", "beta_bias", "ldo", "pfd", "charge_pump", "loop_filter",
    "vco_core", "coil", "bank_driver", "peak_detector", "amp_comparator",
    "cml_div2", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime", "cml_buffer",
]

# One thread a run, and the kit's model cards need HSPICE compatibility.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# TIMING OF A RUN
T_RESET = 20e-9          # oscillator start and amplitude settling before the dividers run
TARGET_ERROR = 700e-12   # initial phase error aimed at; the row asks for 500 ps or more
MAX_STEP = 5e-12         # 50 steps an oscillator cycle
T_OSC = 12e-9            # each calibration run of the oscillator
SETTLE_CYCLES = 120      # reference cycles of the closed run
# The reference of the open run starts off the half period: with a delay of exactly half a
# period, ngspice met coincident breakpoints at 128 MHz and stopped on a timestep too small.
OPEN_DELAY = 0.4567
SIGN_CYCLES = 5          # reference cycles over which the pump's first correction is read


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
            raise SystemExit(f"loop: {missing} is not set; run through signoff sim or signoff run")
        self.tref = 1.0 / self.fref


# DECK PIECES
def kit_cell(name):
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise SystemExit(f"loop: kit cell {name} not found in {KIT_CELLS}")
    return match.group(0)


def behavioural_names(blocks):
    """Map each swapped block to its stand-in subcircuit."""
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"loop: no such block {sorted(unknown)}")
    return {block: f"{block}_beh" for block in blocks}


def swap(text, names):
    for block, stand_in in names.items():
        text = re.sub(rf"(\s){block}(\s*$)", rf"\g<1>{stand_in}\g<2>", text, flags=re.M)
    return text


def preamble(corner, title, names):
    top = swap((ROOT / "circuits/pll.spice").read_text(), names)
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        kit_cell("sky130_fd_sc_hd__inv_2"),
        (ROOT / "benches/crystal_buffer.spice").read_text(),
        (ROOT / "benches/retimer_load.spice").read_text(),
    ]
    if names:
        lines.append((ROOT / "benches/behavioural.spice").read_text())
    lines.append(top)
    return "\n".join(lines)


def level(name, value, vdd):
    return f"v{name} {name} 0 dc {vdd if value else 0}"


def run_ngspice(deck_path, log_path):
    """Run one deck; returns the CPU seconds that ngspice used."""
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    before = os.times()
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log_file, stderr=subprocess.STDOUT)
    after = os.times()
    if result.returncode != 0:
        raise SystemExit(f"loop: ngspice failed on {deck_path.name}, see {log_path}")
    log = Path(log_path).read_text(errors="replace")
    # Range warnings of model equations and singular steps of gmin stepping are recovered,
    # so only an aborted analysis counts here; a missing raw file fails later.
    if re.search(r"simulation\(s\) aborted|timestep too small", log, re.I):
        raise SystemExit(f"loop: ngspice reported an error in {deck_path.name}, see {log_path}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


# CALIBRATION
# The loop starts from the band and trim that the calibration would choose at this corner:
# trim on a middle band, search the bands at that code, trim again on the chosen band, then
# recount it and its neighbour on the side of the error. Trim is the lowest code whose amplitude
# stays above the detector's trip, read from vpeak and vthresh, because the comparator needs
# far longer than one short run to decide near the trip.
class Oscillator:
    def __init__(self, corner, names, vreg_bypass):
        self.corner = corner
        self.names = names
        self.bypass = vreg_bypass
        self.runs = 0
        self.cpu = 0.0

    def deck_body(self):
        corner = self.corner
        body = [preamble(corner, "* oscillator with its loads at fixed band, trim and vctrl", self.names)]
        body += [swap(line, self.names) for line in [
            "vsupply vdd18 0 dc {vdd}",
            "vcontrol vctrl_source 0 dc 0.9",
            "rcontrol vctrl_source vctrl 1meg",
            "xfilter vctrl 0 loop_filter",
            "xbandgap vbg vdd18 vdd18 0 bandgap",
            "xbias iref_tail vdd18 vdd18 0 beta_bias",
            "xldo vreg vbg vdd18 0 bypass vdd18 0 ldo",
            "xcoil vco_p vco_n vreg coil",
            "xcore vco_p vco_n vreg vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 iref_tail 0 vco_core",
            "xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank vdd18 0 bank_driver",
            "xpeak vco_p vco_n vpeak vthresh vreg 0 peak_detector",
            "xdiv2 vco_p vco_n i_p i_n q_p q_n vreg 0 cml_div2",
            "xbuffer vco_p vco_n out_p out_n vdd18 0 cml_buffer",
            "xretimer out_p out_n vdd18 0 retimer_load",
            "ikick 0 vco_p pulse(0 1m 0 10p 10p 50p 1)",
        ]]
        body.append(level("bypass", self.bypass, corner.vdd))
        body += [level(f"band{bit}", 0, corner.vdd) for bit in range(4)]
        body += [level(f"trim{bit}", 0, corner.vdd) for bit in range(5)]
        return body

    def run(self, points):
        """Frequency and detector margin (vpeak - vthresh) at each (band, trim, vctrl)."""
        vdd = self.corner.vdd
        tag = f"osc{self.runs}"
        self.runs += 1
        control = [".control", "set filetype=binary"]
        for index, (band, trim, vctrl) in enumerate(points):
            control += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
            control += [f"alter vtrim{bit} dc = {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)]
            control += [f"alter vcontrol dc = {vctrl}", f"tran 5p {T_OSC} 0 {MAX_STEP}",
                        f"write {tag}_{index}.raw v(vco_p) v(vco_n) v(vpeak) v(vthresh)", "destroy all"]
        control += [".endc", ".end"]
        deck = self.corner.dir / f"{tag}.sp"
        deck.write_text("\n".join(self.deck_body() + control) + "\n")
        self.cpu += run_ngspice(deck, self.corner.dir / f"{tag}.log")
        results = []
        for index in range(len(points)):
            data = raw.read(self.corner.dir / f"{tag}_{index}.raw")
            keep = data["time"] >= T_OSC / 2
            margin = float(np.mean(data["v(vpeak)"][keep] - data["v(vthresh)"][keep]))
            results.append((oscillator_frequency(data, T_OSC / 2), margin))
        return results

    def trim(self, band):
        """Lowest code whose amplitude stays above the trip; the top code if none is."""
        low, high = 0, 31
        while low < high:
            middle = (low + high) // 2
            (_, margin), = self.run([(band, middle, 0.9)])
            if margin > 0:
                high = middle
            else:
                low = middle + 1
        return low


def calibrate(corner, names, vreg_bypass):
    oscillator = Oscillator(corner, names, vreg_bypass)
    target = N_DIV * corner.fref
    trim = oscillator.trim(8)
    table = oscillator.run([(band, trim, 0.9) for band in range(16)])
    freqs = np.array([f for f, _ in table])
    if not np.all(np.diff(freqs) < 0):
        raise SystemExit(f"loop: band frequencies do not fall with the code: {freqs / 1e9}")
    band = int(np.argmin(np.abs(freqs - target)))
    trim = oscillator.trim(band)

    # recount after the trim: the nearer of the band and its neighbour towards the target
    (f_band, _), = oscillator.run([(band, trim, 0.9)])
    neighbour = band + 1 if f_band > target else band - 1
    if 0 <= neighbour <= 15:
        (f_neighbour, _), = oscillator.run([(neighbour, trim, 0.9)])
        if abs(f_neighbour - target) < abs(f_band - target):
            band, f_band = neighbour, f_neighbour

    (f_low, _), (f_high, _) = oscillator.run([(band, trim, 0.8), (band, trim, 1.0)])
    if f_high == f_low:
        raise SystemExit("loop: the oscillator does not respond to vctrl")
    kvco = (f_high - f_low) / 0.2
    for code, (f, margin) in enumerate(table):
        print(f"f09_b{code:02d}_ghz = {f / 1e9:.5f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"f_band_ghz = {f_band / 1e9:.5f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    return band, trim, (1 if kvco > 0 else -1), oscillator.cpu


def oscillator_frequency(data, t_from):
    t = data["time"]
    diff = data["v(vco_p)"] - data["v(vco_n)"]
    keep = t >= t_from
    edges = measure.crossings(t[keep], diff[keep], 0.0, "rise")
    return measure.frequency(edges)[0]


# CLOSED LOOP
def loop_deck(corner, names, band, trim, ref_delay, t_release, t_stop, vreg_bypass, path):
    tref = corner.tref
    high = corner.vdd
    body = [preamble(corner, "* closed loop on transistors", names)]
    body += [
        "vsupply vdd18 0 dc {vdd}",
        "vcrystal vddx 0 dc {vdd}",
        f"vrefsource refsource 0 pulse({high} 0 {ref_delay} 100p 100p {tref / 2 - 100e-12} {tref})",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        "xpll ref clk_out_p clk_out_n amp_low vctrl fb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4"
        " en start bypass preset pump_en rst_b vdd18 0 pll",
        "vload vdd_load 0 dc {vdd}",
        "xretimer clk_out_p clk_out_n vdd_load 0 retimer_load",
        level("en", 1, high),
        level("start", 0, high),
        level("bypass", vreg_bypass, high),
        f"vpreset preset 0 pwl(0 {high} {t_release} {high} {t_release + 100e-12} 0)",
        level("pump_en", 1, high),
        f"vrst_b rst_b 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {high})",
        "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
    ]
    body += [level(f"band{bit}", (band >> bit) & 1, high) for bit in range(4)]
    body += [level(f"trim{bit}", (trim >> bit) & 1, high) for bit in range(5)]
    body += [
        ".save v(ref) v(fb) v(vctrl) v(xpll.xfilter.zero) v(xpll.vco_p) v(xpll.vco_n) i(vsupply)",
        ".options method=trap num_threads=1",
        ".control",
        "set filetype=binary",
        f"tran 5p {t_stop} 0 {MAX_STEP}",
        "write loop.raw v(ref) v(fb) v(vctrl) v(xpll.xfilter.zero) v(xpll.vco_p) v(xpll.vco_n) i(vsupply)",
        "rusage cputime",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(body) + "\n")


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def run(kind, behavioural):
    corner = Corner()
    names = behavioural_names(behavioural)
    bypass = kind == "bypass"
    cpu_total = 0.0

    band, trim, sign, cpu = calibrate(corner, names, bypass)
    cpu_total += cpu

    # OPEN RUN
    # The pump stays held while the dividers start at T_RESET, to see where the feedback edges fall.
    t_open = T_RESET + 3 * corner.tref
    deck = corner.dir / "open.sp"
    loop_deck(corner, names, band, trim, OPEN_DELAY * corner.tref, t_open, t_open, bypass, deck)
    cpu_total += run_ngspice(deck, corner.dir / "open.log")
    data = raw.read(corner.dir / "loop.raw")
    fb_open = edges(data, "v(fb)", corner.vdd)
    ref_open = edges(data, "v(ref)", corner.vdd)
    started = fb_open[fb_open > T_RESET]
    if started.size < 2:
        raise SystemExit("loop: fewer than two feedback edges after the divider reset")

    # PHASE STEP
    # The reference runs from the start, so the phase detector holds up high until the first
    # feedback edge clears it. The pump is released after that edge, and the next reference edge
    # leads the second feedback edge by TARGET_ERROR. Released any earlier, the detector could
    # start a cycle behind and slip a whole reference period.
    t_release = started[0] + 1e-9
    ref_lag = ref_open[0] - OPEN_DELAY * corner.tref
    ref_delay = (started[1] - TARGET_ERROR - ref_lag) % corner.tref

    # CLOSED RUN
    t_stop = t_release + SETTLE_CYCLES * corner.tref
    loop_deck(corner, names, band, trim, ref_delay, t_release, t_stop, bypass, deck.with_name("loop.sp"))
    cpu_total += run_ngspice(corner.dir / "loop.sp", corner.dir / "loop.log")
    data = raw.read(corner.dir / "loop.raw")
    report(corner, data, t_release, sign)
    print(f"cpu_s = {cpu_total:.1f}")


def report(corner, data, t_release, kvco_sign_value):
    t = data["time"]
    ref = edges(data, "v(ref)", corner.vdd)
    fb = edges(data, "v(fb)", corner.vdd)
    fb = fb[fb > t_release]
    ref = ref[ref > t_release - corner.tref / 2]
    ref_paired, fb_paired = measure.pair_edges(ref, fb)
    errors = fb_paired - ref_paired
    vco = measure.crossings(t, data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"], 0.0, "rise")
    counts = measure.cycle_counts(vco, fb)
    np.savetxt(corner.dir / "phase_error.csv", np.column_stack([fb_paired, errors]),
               delimiter=",", header="t_fb_s,error_s", comments="")
    # The pump's correction is read on C1, which integrates its charge; vctrl itself carries
    # the ripple of every pulse and the kick of the preset switch.
    vctrl = data["v(vctrl)"]
    integral = data["v(xpll.xfilter.zero)"]
    at_release = np.interp(t_release, t, integral)
    later = np.interp(t_release + SIGN_CYCLES * corner.tref, t, integral)
    t_last = fb[-1]
    t_first = t_last - 20 * corner.tref
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"lock_error_ps = {measure.lock_error(errors, 20) * 1e12:.2f}")
    print(f"count_error = {measure.count_error(counts, N_DIV)}")
    print(f"correction_sign = {measure.correction_sign(errors[0], at_release, later, kvco_sign_value)}")
    power = measure.average_power(t, data["i(vsupply)"], corner.vdd, t_first, t_last)
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vctrl_lock_v = {np.interp(t_last, t, vctrl):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop",
                                     description="closed-loop run at the corner that signoff sets")
    parser.add_argument("kind", choices=["loop", "bypass"], help="bypass runs with the regulator bypassed")
    parser.add_argument("--behavioural", default="", help="blocks to swap for stand-ins, comma separated")
    args = parser.parse_args(argv)
    behavioural = [block for block in args.behavioural.split(",") if block]
    run(args.kind, behavioural)


if __name__ == "__main__":
    main()
