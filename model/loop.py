import argparse
import os

import numpy as np

from model import measure, raw
from model.decks import (CPU, MAX_STEP, N_DIV, PLL_LINE, ROOT, T_OSC, T_READ, Corner, Oscillator, codes, level,
                         oscillator_frequency, preamble, run_ngspice, top_level)

PUMP_PREFIX = "xpll.xpump."

# The settling run keeps only what sets vctrl: the detector, the pump with its bandgap, and the filter.
SETTLING_DROPS = {"ldo", "beta_bias", "vco_core", "vco_bias", "coil", "bank_driver", "peak_detector", "amp_comparator",
                  "cml_div2", "cml_to_cmos", "tspc_div2", "cmos_div4", "fb_retime", "cml_buffer", "vctrl_window"}


# TIMING OF A RUN
T_RESET = 4e-9           # oscillator start before the dividers run on transistors
HOLD_END = 1e-9          # vctrl and C1 held at their start until here
FIT_VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
VPRESET = 0.9
TARGET_ERROR = 700e-12   # phase step of the settling run; the row asks for 500 ps or more
LOCK_OFFSET = 150e-12    # reference lead of the transistor run started in lock
LOCK_CYCLES = 10         # reference cycles of the transistor run started in lock
SETTLE_CYCLES = 250      # reference cycles of the settling run
SETTLE_STEP = 200e-12    # largest step of the settling run, whose fb edges are events
FB_RISE = 60e-12         # 10 to 90% edge of the behavioural fb
SIGN_CYCLES = 5          # reference cycles over which the pump's first correction is read
SAMPLE_LEAD = 100e-12    # vctrl is compared this long before each reference edge
# The retimer's output stage launches fb from a rising edge of the CML /2 output 450 to 600 ps
# earlier (tt and ss, divider bench), which spans more than that output's 500 ps period. The divider delay
# is therefore read through the retimer's last flop (q3), whose output comes once a cycle.
RETIME_FLOP = "v(xpll.xretime.q3)"
WHOLE_BAND = 50e-12      # the whole loop runs WHOLE_AFTER cycles past the model's settling into this band
WHOLE_AFTER = 20
WHOLE_CAP = 400          # largest count of reference cycles of the whole loop
LOCK_WINDOW = 20         # cycles of the lock error and its slope

RUN_SETTLE = "settling run, behavioural oscillator and dividers fitted at this corner"
RUN_LOCKED = "ten reference cycles on transistors ({source}), started in lock"
RUN_WHOLE = "whole transistor loop ({source})"
RUN_OPEN = "open run on transistors ({source}), pump idle and vctrl at the calibrated lock voltage, read 4 to 8 ns"
RUN_MODEL = "loop model (EdgeLoop) with this corner's block parameters"


# CALIBRATION
# The loop starts from the band and trim that the calibration would choose at this corner:
# trim on a middle band, search the bands at that code, trim again on the chosen band, then
# recount it and its neighbour on the side of the error. Trim is the lowest code whose amplitude
# stays above the detector's trip, read from vpeak and vthresh, because the comparator needs
# far longer than one short run to decide near the trip.
def band_search(oscillator, trim, target):
    """Binary search of the band code, then the nearer of the last band kept and the last rejected."""
    code, kept, rejected = 0, None, None
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        (f, _), = oscillator.run([(trial, trim, 0.9)])
        if f >= target:
            code, kept = trial, (trial, f)
        else:
            rejected = (trial, f)
    if kept is None:
        (f, _), = oscillator.run([(0, trim, 0.9)])
        kept = (0, f)
    candidates = [kept] + ([rejected] if rejected else [])
    return min(candidates, key=lambda pair: abs(pair[1] - target))


def calibrate(corner, names, vreg_bypass):
    oscillator = Oscillator(corner, names, vreg_bypass)
    target = N_DIV * corner.fref
    trim0 = oscillator.trim(8)
    band, _ = band_search(oscillator, trim0, target)
    trim = oscillator.trim(band, start=trim0)

    # recount after the trim: the nearer of the band and its neighbour towards the target
    (f_band, _), = oscillator.run([(band, trim, 0.9)])
    neighbour = band + 1 if f_band > target else band - 1
    if 0 <= neighbour <= 15:
        (f_neighbour, _), = oscillator.run([(neighbour, trim, 0.9)])
        if abs(f_neighbour - target) < abs(f_band - target):
            band, f_band = neighbour, f_neighbour

    tuning = oscillator.run([(band, trim, vctrl) for vctrl in FIT_VCTRL])
    curve = measure.TuningCurve(FIT_VCTRL, [f for f, _ in tuning])
    try:
        v_lock = curve.lock_voltage(target)
    except ValueError as error:
        raise SystemExit(f"loop: band {band} at trim {trim} cannot lock, {error}")
    corner.operating_point = oscillator.operating_point(band, trim, v_lock)
    corner.operating_point.update(pump_operating_point(corner, v_lock))
    print(f"trim0 = {trim0}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"f_band_ghz = {f_band / 1e9:.5f}")
    for vctrl, (f, _) in zip(FIT_VCTRL, tuning):
        print(f"f{round(vctrl * 10):02d}_ghz = {f / 1e9:.5f}")
    print(f"kvco_lock_mhz_v = {curve.kvco(v_lock) / 1e6:.2f}")
    print(f"vctrl_lock_fit_v = {v_lock:.4f}")
    print(f"calibration: {oscillator.runs} oscillator decks, {len(oscillator.known)} points, "
          f"cpu_s {oscillator.cpu:.1f}")
    return band, trim, curve, v_lock


def pump_operating_point(corner, vctrl):
    """Node voltages of the idle pump with vctrl at its lock voltage, named as inside the loop.

    The calibration deck has no pump, and without a start for the pump's own nodes the loop
    deck's operating point fails at ff.
    """
    deck = corner.dir / "pump_point.sp"
    deck.write_text("\n".join([
        preamble(corner, "* idle pump at the lock voltage", ""),
        "vsupply vdd18 0 dc {vdd}",
        "xbandgap vbg vdd18 vdd18 0 bandgap",
        f"vhold hold 0 dc {vctrl:.5f}",
        "rhold hold vctrl 1k",
        "xfilter vctrl 0 loop_filter",
        "xpump 0 vdd18 0 vdd18 vctrl vbg 0 vdd18 vdd18 0 charge_pump",
        ".control", "set filetype=binary", "op", "write pump_point.raw all", ".endc", ".end",
    ]) + "\n")
    run_ngspice(deck, corner.dir / "pump_point.log", 0.0)
    plot, = raw.read_plots(corner.dir / "pump_point.raw")
    return {f"xpll.{name[2:-1]}": float(value[0]) for name, value in plot.items()
            if name.startswith("v(xpump.") and "#" not in name}


# TRANSISTOR LOOP
def operating_point_nodeset(corner, per_line=8):
    """Nodesets from the calibration deck's operating point, for every node the two decks share.

    Without them the extracted core's varactors stop gmin and source stepping at ff, and the
    transient starts with vreg near 0.9 V and the oscillator dead.
    """
    point = corner.operating_point
    if not point:
        raise SystemExit("loop: the calibration deck gave no operating point to start the loop from")
    lines = []
    # The pump's nodes are held at its own operating point while the loop's is solved, because a
    # nodeset alone still left gmin and source stepping to fail at ff.
    for card, nodes in ((".ic", sorted(n for n in point if n.startswith(PUMP_PREFIX))),
                        (".nodeset", sorted(n for n in point if not n.startswith(PUMP_PREFIX)))):
        lines += [card + " " + " ".join(f"v({node})={point[node]:.5f}" for node in nodes[i:i + per_line])
                  for i in range(0, len(nodes), per_line)]
    return lines


def transistor_deck(corner, band, trim, vctrl, ref_first, t_stop, vreg_bypass, path):
    """Every block on transistors, vctrl and C1 started at vctrl and the pump live from the start.

    The reference stays still until ref_first, so the detector sees its first edge there and
    nothing pumps while the dividers are held in reset.
    """
    tref = corner.tref
    high = corner.vdd
    vreg_level = high if vreg_bypass else 1.35
    if ref_first is None:
        reference = f"vrefsource refsource 0 dc {high}"
    else:
        reference = f"vrefsource refsource 0 pulse({high} 0 {ref_first} 100p 100p {tref / 2 - 100e-12} {tref})"
    vectors = ("v(ref) v(fb) v(vctrl) v(xpll.xfilter.zero) v(xpll.vco_p) v(xpll.vco_n) v(xpll.q_p) v(xpll.q_n)"
               f" v(xpll.up) v(xpll.dn) {RETIME_FLOP} i(vsupply) v(xpll.vreg) v(xpll.bias_high) v(xpll.bias_low)"
               " v(xpll.bias_bank) v(xpll.vbank)")
    body = [preamble(corner, "* closed loop on transistors", (ROOT / "circuits/pll.spice").read_text())]
    body += [
        "vsupply vdd18 0 dc {vdd}",
        "vcrystal vddx 0 dc {vdd}",
        reference,
        "xcrystal refsource ref vddx 0 crystal_buffer",
        PLL_LINE,
        level("lock_clear", 0, high),
        "rwide phase_wide 0 1meg",
        "rwindow_high vctrl_high 0 1meg",
        "rwindow_low vctrl_low 0 1meg",
        "vload vdd_load 0 dc {vdd}",
        "xretimer clk_out_p clk_out_n vdd_load 0 retimer_load",
        level("en", 1, high),
        level("start", 0, high),
        level("bypass", vreg_bypass, high),
        level("preset", 0, high),
        level("pump_en", 1, high),
        f"vrst_b rst_b 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {high})",
        "ikick 0 xpll.vco_p pulse(0 1m 0 10p 10p 50p 1)",
        # vctrl is held at its start through 1 kohm until 1 ns, because an .ic there stops the
        # operating point at ff on the extracted core's varactors
        f"vhold hold 0 dc {vctrl:.5f}",
        "shold hold vctrl hold_on 0 hold_switch",
        f".model hold_switch sw vt={high / 2} vh=0 ron=1k roff=1e15",
        f"vhold_on hold_on 0 pwl(0 {high} {HOLD_END} {high} {HOLD_END + 10e-12} 0)",
        # The detector's operating point is not unique, and the retimer's can leave fb high: at
        # ff, 128 MHz dn came up high. Both sides start disarmed and idle (x low, y high), so each
        # fires only after its input has been low.
        f".ic v(xpll.xpfd.y_up)={high} v(xpll.xpfd.y_dn)={high} v(xpll.xpfd.x_up)=0 v(xpll.xpfd.x_dn)=0",
        # The retimer's flops have no reset. Each starts, master and slave, in the state that the
        # divider's reset (div4 high) clocks into it, so no feedback edge leaves during the reset.
        *[f".ic v(xpll.xretime.{flop}.m1)={high} v(xpll.xretime.{flop}.m2)=0 v(xpll.xretime.{flop}.s1)=0 "
          f"v(xpll.xretime.{out})={high}" for flop, out in (("xff1", "q1"), ("xff2", "q2"))],
        f".ic v(xpll.xretime.xff3.m1)=0 v(xpll.xretime.xff3.m2)={vreg_level} "
        f"v(xpll.xretime.xff3.s1)={vreg_level} v(xpll.xretime.q3)=0",
    ]
    body += operating_point_nodeset(corner)
    body += codes(band, trim, high)
    body += [
        f".save {vectors}",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 5p {t_stop} 0 {MAX_STEP}",
        f"write {path.stem}.raw {vectors}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(body) + "\n")


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def first_feedback(corner, band, trim, v_lock, bypass):
    """Open run: the first feedback edge after the divider reset, the crystal buffer's delay and the divider's.

    One reference edge comes at the end, after the first feedback edge, to time the crystal
    buffer from its source edge to ref at the detector.
    """
    t_source = T_RESET + 1.5 * corner.tref
    t_stop = t_source + 1e-9
    deck = corner.dir / "open.sp"
    transistor_deck(corner, band, trim, v_lock, t_source, t_stop, bypass, deck)
    run_ngspice(deck, corner.dir / "open.log", t_stop)
    data = raw.read(corner.dir / "open.raw")
    fb = edges(data, "v(fb)", corner.vdd)
    ref = edges(data, "v(ref)", corner.vdd)
    if fb.size == 0 or fb[0] > t_source:
        raise SystemExit(f"loop: no feedback edge within {t_source * 1e9:.1f} ns of the open run")
    if fb[0] < T_RESET:
        raise SystemExit(f"loop: a feedback edge at {fb[0] * 1e9:.2f} ns, inside the divider reset")
    if ref.size != 1:
        raise SystemExit(f"loop: the open run has {ref.size} reference edges, not 1")
    before = data["time"] < fb[0] - 100e-12
    for side in ("up", "dn"):
        if np.any(data[f"v(xpll.{side})"][before][-10:] > corner.vdd / 2):
            raise SystemExit(f"loop: {side} is high before the first feedback edge, so the detector did not start idle")
    # C1 shows the pump's charge; vctrl itself carries the oscillator's ripple through the varactors
    drift = np.interp(fb[0], data["time"], data["v(xpll.xfilter.zero)"]) - v_lock
    if abs(drift) > 2e-3:
        raise SystemExit(f"loop: C1 moved {drift * 1e3:.1f} mV before the first feedback edge, "
                         "so the detector did not start idle")
    # the calibration decks read their frequency over the same window after the same kick
    f_open = oscillator_frequency(data, T_READ, T_OSC)
    return fb[0], ref[0] - t_source, divider_delay(data, fb[:1]), f_open


def divider_delay(data, fb):
    """Oscillator edge to fb, read stage by stage: CML /2 output, retimer flop, fb."""
    t = data["time"]
    vco = measure.crossings(t, data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"], 0.0, "rise")
    q = measure.crossings(t, data["v(xpll.q_p)"] - data["v(xpll.q_n)"], 0.0, "rise")
    flop = data[RETIME_FLOP]
    launch = measure.crossings(t, flop, (flop.max() + flop.min()) / 2, "rise")
    return measure.chain_delay([vco, q, launch, fb])


def transistor_run(corner, band, trim, v_lock, fb_first, lag, offset, cycles, bypass, name):
    """The loop on transistors from vctrl = v_lock, with ref offset ahead of the first fb edge."""
    ref_first = fb_first - offset - lag
    t_stop = ref_first + (cycles + 0.2) * corner.tref
    deck = corner.dir / f"{name}.sp"
    transistor_deck(corner, band, trim, v_lock, ref_first, t_stop, bypass, deck)
    run_ngspice(deck, corner.dir / f"{name}.log", t_stop)
    return raw.read(corner.dir / f"{name}.raw")


def transistor_figures(corner, data, kvco_sign, run_name):
    """Count, correction sign, power and divider delay of a transistor run from its first reference edge."""
    t = data["time"]
    ref = edges(data, "v(ref)", corner.vdd)
    fb = edges(data, "v(fb)", corner.vdd)
    ref_paired, fb_paired = measure.pair_edges(ref, fb)
    errors = fb_paired - ref_paired
    vco_diff = data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"]
    vco = measure.crossings(t, vco_diff, 0.0, "rise")
    counts = measure.cycle_counts(vco, fb)
    delay = divider_delay(data, fb)

    # The pump's correction is read on C1, which integrates its charge; vctrl itself carries
    # the ripple of every pulse.
    integral = data["v(xpll.xfilter.zero)"]
    start = np.interp(ref_paired[0], t, integral)
    later = np.interp(ref_paired[0] + SIGN_CYCLES * corner.tref, t, integral)
    sign = measure.correction_sign(errors[0], start, later, kvco_sign)
    power = measure.average_power(t, data["i(vsupply)"], corner.vdd, fb[1], fb[-1])
    f_start = measure.frequency(vco[(vco >= fb[0]) & (vco <= fb[1])])[0]

    for name in ("count_error", "correction_sign", "power_mw", "divider_delay_ps"):
        print(f"{name}: {run_name}")
    print(f"count_error = {measure.count_error(counts, N_DIV)}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"offset_start_ps = {errors[0] * 1e12:.1f}")
    print(f"f_start_ghz = {f_start / 1e9:.5f}")
    return {"delay": delay, "errors": errors, "fb": fb_paired}


# SETTLING RUN
def settling_models(curve, delay, vdd):
    """The behavioural oscillator's models: fb at f(vctrl)/32, the divider delay and the fb edge."""
    # the oscillator's and the gate's 1 ps each and half the fb edge are taken off, so fb
    # crosses vdd/2 one divider delay after the oscillator's edge
    buffer_delay = delay - 2e-12 - FB_RISE / 2
    grid = np.round(np.arange(0.1, 1.7001, 0.025), 4)
    control = " ".join(f"{v:.4f}" for v in grid)
    frequency = " ".join(f"{curve(v) / N_DIV:.9e}" for v in grid)
    return [
        f".model fb_oscillator d_osc(cntl_array=[{control}] freq_array=[{frequency}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model fb_reset adc_bridge(in_low={vdd / 2} in_high={vdd / 2})",
        ".model fb_gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        f".model fb_delay d_buffer(rise_delay={buffer_delay:.5g} fall_delay={buffer_delay:.5g})",
        f".model fb_edge dac_bridge(out_low=0 out_high={vdd} t_rise={FB_RISE:.3g} t_fall={FB_RISE:.3g})",
    ]


def settling_deck(corner, curve, delay, c_vctrl, t_run, t_release, ref_delay, t_stop, vreg_bypass, path):
    top = top_level(SETTLING_DROPS, ["xoscillator vctrl rst_b fb amp_low clk_out_p clk_out_n vdd18 vss"
                                     f" oscillator_divider_beh c_vctrl={c_vctrl:.4g}"])
    tref = corner.tref
    high = corner.vdd
    vectors = "v(ref) v(fb) v(vctrl) v(xpll.xfilter.zero) i(vsupply)"
    body = [preamble(corner, "* settling run, behavioural oscillator and dividers", top, behavioural=True)]
    body += settling_models(curve, delay, high)
    body += [
        "vsupply vdd18 0 dc {vdd}",
        "vcrystal vddx 0 dc {vdd}",
        f"vrefsource refsource 0 pulse({high} 0 {ref_delay} 100p 100p {tref / 2 - 100e-12} {tref})",
        "xcrystal refsource ref vddx 0 crystal_buffer",
        PLL_LINE,
        level("lock_clear", 0, high),
        "rwide phase_wide 0 1meg",
        "rwindow_high vctrl_high 0 1meg",
        "rwindow_low vctrl_low 0 1meg",
        level("en", 1, high),
        level("start", 0, high),
        level("bypass", vreg_bypass, high),
        f"vpreset preset 0 pwl(0 {high} {t_release} {high} {t_release + 100e-12} 0)",
        level("pump_en", 1, high),
        f"vrst_b rst_b 0 pwl(0 0 {t_run} 0 {t_run + 10e-12} {high})",
    ]
    body += codes(0, 0, high)
    body += [
        f".save {vectors}",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 10p {t_stop} 0 {SETTLE_STEP}",
        f"write {path.stem}.raw {vectors}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(body) + "\n")


def settling_run(corner, curve, delay, c_vctrl, lag, bypass):
    # The behavioural oscillator's output is low in the first half of each of its periods, and
    # the divider is let run a quarter into its third. The reference edges before that leave up
    # high, whatever state the detector took at the operating point; the first fb edge clears
    # it, and the pump is released after that edge.
    f0 = curve(VPRESET)
    t_run = 2.25 * N_DIV / f0
    fb_first = 2.5 * N_DIV / f0 + delay
    fb_second = fb_first + N_DIV / f0
    t_release = fb_first + 1e-9
    ref_delay = (fb_second - TARGET_ERROR - lag) % corner.tref
    t_stop = t_release + SETTLE_CYCLES * corner.tref
    deck = corner.dir / "settle.sp"
    settling_deck(corner, curve, delay, c_vctrl, t_run, t_release, ref_delay, t_stop, bypass, deck)
    run_ngspice(deck, corner.dir / "settle.log", t_stop)
    data = raw.read(corner.dir / "settle.raw")

    t = data["time"]
    ref = edges(data, "v(ref)", corner.vdd)
    fb = edges(data, "v(fb)", corner.vdd)
    if fb.size < 2 or abs(fb[0] - fb_first) > 50e-12:
        raise SystemExit(f"loop: the behavioural fb rose at {fb[:1] * 1e9} ns, not at {fb_first * 1e9:.4f} ns")
    vctrl = data["v(vctrl)"]
    if vctrl.min() < 0.1 or vctrl.max() > 1.7:
        raise SystemExit(f"loop: vctrl of the settling run left the tuning table ({vctrl.min():.3f} to {vctrl.max():.3f} V)")
    fb_all = fb
    fb = fb[fb > t_release]
    ref = ref[ref > t_release - corner.tref / 2]
    ref_paired, fb_paired = measure.pair_edges(ref, fb)
    errors = fb_paired - ref_paired
    np.savetxt(corner.dir / "phase_error.csv", np.column_stack([fb_paired, errors]),
               delimiter=",", header="t_fb_s,error_s", comments="")
    np.savetxt(corner.dir / "vctrl.csv", np.column_stack([t, vctrl]),
               delimiter=",", header="t_s,vctrl_v", comments="")
    (corner.dir / "lock_source.txt").write_text(
        f"{RUN_SETTLE}, detector, pump and filter on schematics, {corner.name}\n")

    for name in ("initial_error_ps", "lock_error_ps", "lock_slope_ps_cycle"):
        print(f"{name}: {RUN_SETTLE}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"lock_error_ps = {measure.lock_error(errors, LOCK_WINDOW) * 1e12:.2f}")
    print(f"lock_slope_ps_cycle = {measure.error_slope(errors, LOCK_WINDOW) * 1e12:.3f}")
    print(f"vctrl_settled_v = {np.interp(fb_paired[-1], t, vctrl):.4f}")
    # The model starts once the kick of the preset switch has passed, just before the first
    # reference edge after release or the end of the second count, whichever comes first. Its
    # oscillator phase is the count since the first count ended, one divider delay before the
    # first fb edge.
    t0 = min(ref[ref > t_release][0] - SAMPLE_LEAD, fb_all[1] - delay - 50e-12)
    grid = np.linspace(fb_all[0] - delay, t0, 2001)
    rate = [curve(v) for v in np.interp(grid, t, vctrl)]
    release = {
        "t": t0,
        "vctrl": float(np.interp(t0, t, vctrl)),
        "v_c1": float(np.interp(t0, t, data["v(xpll.xfilter.zero)"])),
        "vco_phase": float(np.trapezoid(rate, grid)),
        "ref": ref[ref > t0],
    }
    return data, release


# MODEL AGREEMENT
def vctrl_loads(corner, v_lock):
    """R, C1 and C2 of the filter, and the pump's and the oscillator's capacitance at vctrl."""
    from model import characterise
    runner = characterise.Runner(corner.dir)
    filt = characterise.filter_model(corner, runner, load_vctrl=v_lock)
    CPU.add("filter", runner.cpu.get("filter", 0.0), 0.0)
    filt["c_pump"] = pump_capacitance(corner, runner, v_lock)
    filt["c_oscillator"] = filt["c_load"] - filt["c_pump"]
    if filt["c_oscillator"] <= 0:
        raise SystemExit(f"loop: the oscillator's load at vctrl reads {filt['c_oscillator']:.3g} F")
    print(f"vctrl load at {v_lock:.3f} V: pump {filt['c_pump'] * 1e15:.0f} fF, "
          f"oscillator {filt['c_oscillator'] * 1e15:.0f} fF")
    return filt


def block_parameters(corner, filt):
    """Filter, pump and detector of this corner for the loop model.

    R, C1 and C2 and the detector's reset pulse come from model.characterise, as the model bench
    measures them. The pump's currents are the effective ones of pump_charge, and C2 carries the
    pump's and the oscillator's load at vctrl, which the settling run has too.
    """
    from model import characterise
    runner = characterise.Runner(corner.dir)
    steady = characterise.pump_model(corner, runner)
    CPU.add("pump", runner.cpu.get("pump", 0.0), 11 * (characterise.T_FIRST + corner.tref + 4e-9))
    c2 = filt["c2"] + filt["c_pump"] + filt["c_oscillator"]
    charge = pump_charge(corner, runner, c2, filt["c1"], filt["c_oscillator"])
    middle = int(np.argmin(np.abs(charge["vctrl"] - VPRESET)))
    blocks = {"r": filt["r"], "c1": filt["c1"], "c2": c2, "t_reset": steady["t_reset"],
              "pump_vctrl": charge["vctrl"], "icp_up": charge["icp_up"], "icp_dn": charge["icp_dn"],
              "offset": (charge["lost_up"][middle] + charge["lost_dn"][middle]) / 2}
    print(f"model filter: R {filt['r'] / 1e3:.2f} kohm, C1 {filt['c1'] * 1e12:.3f} pF, C2 with the pump and "
          f"oscillator {c2 * 1e12:.3f} pF, reset {steady['t_reset'] * 1e12:.0f} ps")
    for vctrl, up, down, up_steady, down_steady in zip(
            charge["vctrl"], charge["icp_up"], charge["icp_dn"],
            np.interp(charge["vctrl"], steady["vctrl"], steady["icp_up"]),
            np.interp(charge["vctrl"], steady["vctrl"], steady["icp_dn"])):
        print(f"model pump at {vctrl:.1f} V: up {up * 1e6:.1f} uA (steady {up_steady * 1e6:.1f}), "
              f"down {down * 1e6:.1f} uA (steady {down_steady * 1e6:.1f})")
    print(f"model offset: {blocks['offset'] * 1e12:.1f} ps")
    return blocks


PULSE_OFFSETS = (-700e-12, -300e-12, 300e-12, 700e-12)  # the first pulses of a 700 ps step
PULSE_VCTRL = (0.5, 0.9, 1.3)


def pump_charge(corner, runner, c2, c1, c_oscillator):
    """Charge of one detector and pump cycle into the filter, for fb late (up) or early (dn).

    vctrl is free on the filter and the oscillator's load, held only through 1 Mohm, because a
    pulse that moves vctrl delivers noticeably less than one into a held node. The first cycle's
    edges are aligned, so the detector and pump go through one locked cycle and the measured
    pulse of the second cycle starts from the held vctrl; with fb shifted in both cycles the
    first pulse moved vctrl by up to 45 mV first, and each current was filed under the wrong
    voltage. The charge is read from the two capacitors' voltages after the pulse of the second
    cycle. The slope of the charge against the offset is that side's effective current, and
    where its line crosses zero is its lost time.
    """
    from model import characterise
    tper = corner.tref
    tcycle = characterise.T_FIRST + tper
    tstop = tcycle + 3e-9
    extra = ["xfilter vctrl 0 loop_filter", "cw_vctrl vctrl 0 8f", f"coscillator vctrl 0 {c_oscillator:.4g}",
             "vhold hold 0 dc {vctrl}", "rhold hold vctrl 1meg"]
    deck = [characterise.preamble(corner, "* charge of one detector and pump cycle into the filter")]
    fixture = characterise.pump_fixture(corner, extra=extra)
    # fb: the first edge with ref's, the second shifted by dt
    edge, first = characterise.EDGE, characterise.T_FIRST
    width = tper / 2 - edge
    fb_source = (f"vfbsrc fbsrc 0 pwl(0 {{vdd}} {first} {{vdd}} {first + edge:.6g} 0 {first + edge + width:.6g} 0 "
                 f"{first + 2 * edge + width:.6g} {{vdd}} {{{tcycle:.6g}+dt}} {{vdd}} {{{tcycle + edge:.6g}+dt}} 0)")
    swapped = [fb_source if line.startswith("vfbsrc ") else line for line in fixture]
    if swapped == fixture:
        raise SystemExit("loop: the pump fixture has no vfbsrc line to replace")
    deck += swapped
    control = [".control"]
    names = []
    for i, vctrl in enumerate(PULSE_VCTRL):
        for j, offset in enumerate(PULSE_OFFSETS):
            name = f"q{i}_{j}"
            names.append(name)
            control += [f"alterparam vctrl={vctrl}", f"alterparam dt={offset}", "reset",
                        f"tran 10p {tstop} 0 20p",
                        f"meas tran va{name} find v(vctrl) at={tcycle - 1e-9}",
                        f"meas tran vb{name} find v(vctrl) at={tstop - 100e-12}",
                        f"meas tran za{name} find v(xfilter.zero) at={tcycle - 1e-9}",
                        f"meas tran zb{name} find v(xfilter.zero) at={tstop - 100e-12}",
                        f"print va{name} vb{name} za{name} zb{name}"]
    control += [".endc", ".end"]
    log = runner.run("pump_charge", "\n".join(deck + control) + "\n", "pump_charge")
    CPU.add("pump_charge", runner.cpu.get("pump_charge", 0.0), len(names) * tstop)
    fields = [f"{kind}{name}" for name in names for kind in ("va", "vb", "za", "zb")]
    values = characterise.printed(log, fields)
    up, down, lost_up, lost_down = [], [], [], []
    for i in range(len(PULSE_VCTRL)):
        charge = np.array([c2 * (values[f"vbq{i}_{j}"] - values[f"vaq{i}_{j}"])
                           + c1 * (values[f"zbq{i}_{j}"] - values[f"zaq{i}_{j}"]) for j in range(len(PULSE_OFFSETS))])
        for side, (a, b), currents, lost in (("dn", (0, 1), down, lost_down), ("up", (2, 3), up, lost_up)):
            slope = (charge[b] - charge[a]) / (PULSE_OFFSETS[b] - PULSE_OFFSETS[a])
            if slope <= 0:
                raise SystemExit(f"loop: the {side} charge does not grow with the offset at vctrl {PULSE_VCTRL[i]} V")
            currents.append(slope)
            lost.append(PULSE_OFFSETS[b] - charge[b] / slope)
    return {"vctrl": np.array(PULSE_VCTRL), "icp_up": np.array(up), "icp_dn": np.array(down),
            "lost_up": np.array(lost_up), "lost_dn": np.array(lost_down)}


def pump_capacitance(corner, runner, vctrl=0.9):
    """Capacitance that the pump and the wire add at vctrl, at 1 MHz, with the sources on and idle.

    The settling run has no varactor on vctrl, so the model compared with it takes this load
    and not the pump and oscillator together that filter_model reads.
    """
    from model import characterise
    deck = [
        characterise.preamble(corner, "* capacitance of the pump at vctrl"),
        "vsupply vdd18 0 dc {vdd}",
        "xbandgap vbg vdd18 vdd18 0 bandgap",
        "iprobe_a 0 vctrl_a dc 0 ac 1",
        "rdc_a vctrl_a hold_a 1g",
        f"vhold_a hold_a 0 dc {vctrl}",
        "xfilter_a vctrl_a 0 loop_filter",
        "iprobe_b 0 vctrl_b dc 0 ac 1",
        "rdc_b vctrl_b hold_b 1g",
        f"vhold_b hold_b 0 dc {vctrl}",
        "xfilter_b vctrl_b 0 loop_filter",
        "xpump 0 vdd18 0 vdd18 vctrl_b vbg 0 vdd18 vdd18 0 charge_pump",
        "cw_vctrl vctrl_b 0 8f",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c_pump = imag(1/v(vctrl_b) - 1/v(vctrl_a))/(2*pi*1e6)",
        "print c_pump",
        ".endc",
        ".end",
    ]
    log = runner.run("pump_load", "\n".join(deck) + "\n", "pump_load")
    CPU.add("pump_load", runner.cpu.get("pump_load", 0.0), 0.0)
    value = characterise.printed(log, ["c_pump"])["c_pump"]
    if not 0 < value < 5e-12:
        raise SystemExit(f"loop: the pump's load at vctrl reads {value:.3g} F")
    return value


def loop_params(corner, band, trim, curve, delay, blocks):
    """The model's parameters; only the chosen band and trim are measured, so every band holds that curve."""
    from model import loop_model
    grid = np.linspace(0.1, 1.7, 65)
    row = np.array([curve(v) for v in grid])
    table = loop_model.VcoTable(grid, np.tile(row, (loop_model.BANDS, 1)), trim, np.zeros(loop_model.TRIMS),
                                np.ones(loop_model.TRIMS), 0.5)
    return loop_model.LoopParams(fref=corner.fref, n=N_DIV, r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"],
                                 pump_vctrl=blocks["pump_vctrl"], icp_up=blocks["icp_up"], icp_dn=blocks["icp_dn"],
                                 t_reset=blocks["t_reset"], t_delay=delay, offset=blocks["offset"], vco=table)


def advance(loop, t_end):
    """Run the model to t_end. run_until can stop early at a feedback edge that falls inside its
    last segment, with the edge still pending, so it is called until the model reaches t_end."""
    while loop.time < t_end:
        loop.run_until(t_end)


def model_agreement(corner, params, band, trim, data, release, run_name):
    from model import loop_model
    loop = loop_model.EdgeLoop(params, band, trim, vctrl=release["vctrl"], t0=release["t"],
                               t_ref=float(release["ref"][0]), vco_phase=release["vco_phase"])
    loop.v_c1 = release["v_c1"]
    samples = release["ref"][release["ref"] < data["time"][-1]] - SAMPLE_LEAD
    if samples.size < 20:
        raise SystemExit(f"loop: only {samples.size} reference edges to compare the model with")
    model = []
    for t_sample in samples:
        advance(loop, t_sample)
        model.append(loop.vctrl)
    transistor = np.interp(samples, data["time"], data["v(vctrl)"])
    np.savetxt(corner.dir / "agreement.csv", np.column_stack([samples, transistor, model]),
               delimiter=",", header="t_s,vctrl_run_v,vctrl_model_v", comments="")
    print(f"agreement_pct: {RUN_MODEL} against the {run_name}, vctrl sampled before each reference edge")
    print(f"agreement_pct = {measure.agreement_pct(transistor, model):.2f}")


def whole_start(data, curve, v_lock, fb_first, delay, vdd):
    """State of the whole loop where the model takes over, just before its first reference edge."""
    t = data["time"]
    ref = edges(data, "v(ref)", vdd)
    t0 = min(ref[0] - SAMPLE_LEAD, fb_first - delay - 50e-12)
    return {
        "t": t0,
        "vctrl": float(np.interp(t0, t, data["v(vctrl)"])),
        "v_c1": float(np.interp(t0, t, data["v(xpll.xfilter.zero)"])),
        "vco_phase": N_DIV - curve(v_lock) * (fb_first - delay - t0),
        "ref": ref[ref > t0],
    }


def predicted_cycles(params, band, trim, v_lock, corner):
    """Reference cycles the model needs to hold the error within WHOLE_BAND after a pure phase step."""
    from model import loop_model
    t_ref = 1e-9
    f_lock = params.vco.frequency(band, trim, v_lock)
    phase = N_DIV - f_lock * (t_ref + TARGET_ERROR - params.t_delay)
    loop = loop_model.EdgeLoop(params, band, trim, vctrl=v_lock, t0=0.0, t_ref=t_ref, vco_phase=phase)
    advance(loop, WHOLE_CAP * corner.tref)
    _, errors = loop.phase_errors()
    try:
        return min(WHOLE_CAP, measure.settle_index(errors, WHOLE_BAND) + WHOLE_AFTER)
    except ValueError:
        return WHOLE_CAP


# RUNS
def run(kind, whole):
    corner = Corner()
    bypass = kind == "bypass"
    band, trim, curve, v_lock = calibrate(corner, {}, bypass)
    kvco_sign = 1 if curve.kvco(v_lock) > 0 else -1
    fb_first, lag, delay, f_open = first_feedback(corner, band, trim, v_lock, bypass)
    print(f"osc_offset_mhz: {RUN_OPEN.format(source=corner.source)}, less the calibration's fit at the lock voltage")
    print(f"f_open_ghz = {f_open / 1e9:.5f}")
    print(f"f_calibration_ghz = {curve(v_lock) / 1e9:.5f}")
    print(f"osc_offset_mhz = {(f_open - curve(v_lock)) / 1e6:.2f}")
    loads = vctrl_loads(corner, v_lock)

    if whole:
        blocks = block_parameters(corner, loads)
        params = loop_params(corner, band, trim, curve, delay, blocks)
        cycles = predicted_cycles(params, band, trim, v_lock, corner)
        print(f"whole_cycles = {cycles}")
        data = transistor_run(corner, band, trim, v_lock, fb_first, lag, TARGET_ERROR, cycles, bypass, "whole")
        run_whole = RUN_WHOLE.format(source=corner.source)
        figures = transistor_figures(corner, data, kvco_sign, run_whole)
        errors = figures["errors"]
        np.savetxt(corner.dir / "phase_error.csv", np.column_stack([figures["fb"], errors]),
                   delimiter=",", header="t_fb_s,error_s", comments="")
        np.savetxt(corner.dir / "vctrl.csv", np.column_stack([data["time"], data["v(vctrl)"]]),
                   delimiter=",", header="t_s,vctrl_v", comments="")
        (corner.dir / "lock_source.txt").write_text(f"{run_whole}, {corner.name}\n")
        for name in ("initial_error_ps", "lock_error_ps", "lock_slope_ps_cycle"):
            print(f"{name}: {run_whole}")
        print(f"initial_error_ps = {abs(errors[0]) * 1e12:.1f}")
        print(f"lock_error_ps = {measure.lock_error(errors, LOCK_WINDOW) * 1e12:.2f}")
        print(f"lock_slope_ps_cycle = {measure.error_slope(errors, LOCK_WINDOW) * 1e12:.3f}")
        if kind == "loop":
            release = whole_start(data, curve, v_lock, fb_first, delay, corner.vdd)
            model_agreement(corner, params, band, trim, data, release, run_whole)
    else:
        data = transistor_run(corner, band, trim, v_lock, fb_first, lag, LOCK_OFFSET, LOCK_CYCLES, bypass, "locked")
        figures = transistor_figures(corner, data, kvco_sign, RUN_LOCKED.format(source=corner.source))
        settle, release = settling_run(corner, curve, figures["delay"], loads["c_oscillator"], lag, bypass)
        if kind == "loop":
            blocks = block_parameters(corner, loads)
            params = loop_params(corner, band, trim, curve, figures["delay"], blocks)
            model_agreement(corner, params, band, trim, settle, release, f"{RUN_SETTLE} of the two-run method")
    print(f"cpu_s = {CPU.total:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop",
                                     description="closed-loop run at the corner that signoff sets")
    parser.add_argument("kind", choices=["loop", "bypass"], help="bypass runs with the regulator bypassed")
    parser.add_argument("--whole", action="store_true",
                        help="the whole transistor loop in place of the two-run method (also LOOP_WHOLE=1)")
    args = parser.parse_args(argv)
    run(args.kind, args.whole or os.environ.get("LOOP_WHOLE", "") == "1")


if __name__ == "__main__":
    main()
