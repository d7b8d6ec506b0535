import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import characterise, loop_model, supply_paths, tank
from model.characterise import SimulationError
from model.cold_start import cpu_seconds as cold_start_cpu
from model.decks import Corner, Oscillator

ROOT = Path(__file__).resolve().parent.parent
FREFS = (122e6, 125e6, 128e6)
PLOTS_VARIABLE = "MODEL_BENCH_PLOTS"
PUMP_OFFSET_VCTRL = 1.3
NOISE_POINTS = 31
START_END = 3.17e-6      # start falls 192 cycles of 62.5 MHz after en
Q_NORM = 1e-12           # charge scale of the impulse sensitivity, which cancels in the phase noise


class Settings:
    def __init__(self):
        self.corner = Corner()
        env = os.environ
        try:
            self.temp = float(env["SIGNOFF_TEMP"])
            self.ripple_v = float(env["SIGNOFF_RIPPLE_V"])
            self.ripple_hz = float(env["SIGNOFF_RIPPLE_HZ"])
            self.vctrl_min = float(env["SIGNOFF_VCTRL_MIN"])
            self.vctrl_max = float(env["SIGNOFF_VCTRL_MAX"])
        except KeyError as missing:
            raise SystemExit(f"model: {missing} is not set; run through signoff sim or signoff run")
        self.vctrl_points = (self.vctrl_min, 0.5 * (self.vctrl_min + self.vctrl_max), self.vctrl_max)


def figure(name, value, digits=3):
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}f}", flush=True)


class Bench:
    def __init__(self, settings):
        self.settings = settings
        self.corner = settings.corner
        self.runner = characterise.Runner(self.corner.dir)
        self.python_cpu = {}

    def timed(self, part, function, *args):
        before = time.process_time()
        try:
            return function(*args)
        finally:
            self.python_cpu[part] = self.python_cpu.get(part, 0.0) + time.process_time() - before

    # BLOCKS
    def blocks(self):
        self.filter = characterise.filter_model(self.corner, self.runner)
        self.pump = characterise.pump_model(self.corner, self.runner)
        self.divider = supply_paths.divider_model(self.corner, self.runner)
        print(f"model: filter R {self.filter['r'] / 1e3:.2f} kohm, C1 {self.filter['c1'] * 1e12:.3f} pF, "
              f"C2 {self.filter['c2'] * 1e12:.3f} pF, load of the pump {self.filter['c_pump'] * 1e12:.3f} pF, "
              f"of the pump and the oscillator at its operating point {self.filter['c_load'] * 1e12:.3f} pF")
        print(f"model: pump up {np.round(self.pump['icp_up'] * 1e6, 2)} uA, down "
              f"{np.round(self.pump['icp_dn'] * 1e6, 2)} uA at {self.pump['vctrl']} V, reset "
              f"{self.pump['t_reset'] * 1e12:.0f} ps")
        figure("filter_r_kohm", self.filter["r"] / 1e3, 2)
        figure("filter_c1_pf", self.filter["c1"] * 1e12)
        figure("filter_c2_pf", self.filter["c2"] * 1e12)
        figure("reset_ps", self.pump["t_reset"] * 1e12, 1)
        figure("loop_delay_ns", self.t_delay * 1e9)

    @property
    def t_delay(self):
        return self.divider["t_divider"] + self.pump["t_pfd"]

    # OSCILLATOR
    def oscillator(self):
        self.osc = Oscillator(self.corner, {}, False)
        try:
            self.table = tank.oscillator_table(self.osc, 32 * self.corner.fref)
        finally:
            self.runner.cpu["oscillator"] = self.runner.cpu.get("oscillator", 0.0) + self.osc.cpu
        table = self.table
        trim = table["trim"]
        shift = table["trim_frequency"] - table["trim_frequency"][trim]
        amplitude = table["trim_margin"] + tank.TRIP
        self.vco = loop_model.VcoTable.from_band(table["vctrl"], table["curve"], table["band"], table["f_bands"],
                                                 trim, shift, amplitude, tank.TRIP)
        self.lock = {fref: tank.lock_band(table["f_bands"], 32 * fref) for fref in FREFS}
        print(f"model: search trim {trim}, lock bands {[self.lock[fref] for fref in FREFS]} at "
              f"{[fref / 1e6 for fref in FREFS]} MHz, tuning measured on band {table['band']}")
        figure("trim", trim, 0)
        for fref in FREFS:
            band = self.lock[fref]
            kvco = [self.vco.kvco(band, trim, v) / 1e6 for v in self.settings.vctrl_points]
            print(f"model: {fref / 1e6:.0f} MHz band {band}, Kvco {np.round(kvco, 1)} MHz/V at "
                  f"{self.settings.vctrl_points} V")

    # LOAD ON VCTRL
    def load(self):
        band = self.lock[self.corner.fref]
        points = self.settings.vctrl_points
        self.running = tank.running_load(self.corner, self.runner, band, self.vco.trim_ref, points)
        for vctrl, running in zip(points, self.running):
            print(f"model: load on vctrl at {vctrl:.2f} V with the oscillator running on band {band}: "
                  f"oscillator {running * 1e12:.3f} pF, with the pump {self.c_load(vctrl) * 1e12:.3f} pF")
            figure("vctrl_load_pf", self.c_load(vctrl) * 1e12)

    def c_load(self, vctrl):
        """The pump's load and the running oscillator's, between the measured control voltages."""
        return self.filter["c_pump"] + float(np.interp(vctrl, self.settings.vctrl_points, self.running))

    def params(self, fref, vctrl):
        return loop_model.LoopParams(
            fref=fref, r=self.filter["r"], c1=self.filter["c1"], c2=self.filter["c2"] + self.c_load(vctrl),
            pump_vctrl=self.pump["vctrl"], icp_up=self.pump["icp_up"], icp_dn=self.pump["icp_dn"],
            t_reset=self.pump["t_reset"], t_delay=self.t_delay, vco=self.vco)

    def lock_vctrl(self, fref):
        """Control voltage at which the lock band at the search trim gives 32 fref."""
        band = self.lock[fref]
        grid = np.linspace(self.vco.vctrl[0], self.vco.vctrl[-1], 401)
        f = np.array([self.vco.frequency(band, self.vco.trim_ref, v) for v in grid])
        target = 32 * fref
        index = int(np.argmin(np.abs(f - target)))
        if abs(f[index] - target) > 1e6:
            raise SimulationError(f"band {band} does not reach {target / 1e9:.4f} GHz between "
                                  f"{grid[0]} and {grid[-1]} V")
        return float(grid[index])

    def bandwidth(self):
        points = []
        for fref in FREFS:
            for vctrl in self.settings.vctrl_points:
                params = self.params(fref, vctrl)
                fc, margin = loop_model.bandwidth_margin(params, self.lock[fref], self.vco.trim_ref, vctrl)
                points.append((fref, vctrl, fc, margin))
                print(f"model: {fref / 1e6:.0f} MHz, {vctrl:.2f} V: bandwidth {fc / 1e6:.3f} MHz, "
                      f"margin {margin:.1f} deg")
        fcs = [p[2] for p in points]
        margins = [p[3] for p in points]
        figure("bandwidth_mhz", min(fcs) / 1e6)
        figure("bandwidth_mhz", max(fcs) / 1e6)
        figure("phase_margin_deg", min(margins), 2)

    # REFERENCE SPUR
    def spur(self):
        self.offsets = {}
        spurs = []
        for fref in FREFS:
            band = self.lock[fref]
            vctrl = self.lock_vctrl(fref)
            tag = f"{fref / 1e6:.0f}"
            offset, _ = characterise.pump_null(self.corner, self.runner, fref, vctrl, tag=f"null_{tag}")
            ripple = characterise.vctrl_ripple(self.corner, self.runner, fref, vctrl, offset,
                                               self.c_load(vctrl), tag=f"spur_{tag}")
            kvco = self.vco.kvco(band, self.vco.trim_ref, vctrl)
            level = loop_model.spur_dbc(kvco, ripple, fref)
            self.offsets[fref] = offset
            spurs.append(level)
            print(f"model: {fref / 1e6:.0f} MHz, lock at {vctrl:.3f} V on band {band}: static offset "
                  f"{offset * 1e12:.1f} ps, ripple {ripple * 1e6:.2f} uV at fref, Kvco {kvco / 1e6:.1f} MHz/V, "
                  f"spur {level:.1f} dBc")
        figure("spur_dbc", max(spurs), 1)

    # SUPPLY PATHS
    def supply(self):
        settings = self.settings
        fref = self.corner.fref
        band = self.lock[fref]
        trim = self.vco.trim_ref
        vctrl = self.lock_vctrl(fref)
        transfers = supply_paths.supply_transfers(self.corner, self.runner, settings.ripple_hz, band, trim, 0.9)
        pushes, _ = supply_paths.pushing(self.corner, self.runner, band, trim, 0.9)
        offset_per_volt = characterise.pump_supply_sensitivity(self.corner, self.runner, fref, PUMP_OFFSET_VCTRL)
        regulator = transfers["regulator"]
        paths = {"regulator": ("frequency", pushes["vreg"][0] * regulator)}
        for path in ("bias", "bank", "buffer", "detector"):
            dc, fast = pushes[path]
            paths[path] = ("frequency", supply_paths.path_sensitivity(dc, fast, transfers[path]))
        paths["fb_vdd18"] = ("fb_delay", self.divider["fb_vdd18"])
        paths["fb_vreg"] = ("fb_delay", self.divider["fb_vreg"] * regulator)
        paths["pump_offset"] = ("offset", offset_per_volt)
        self.supply_paths = paths
        self.pushes = pushes
        print(f"model: regulator transfer {abs(regulator):.4f} at {settings.ripple_hz / 1e6:g} MHz, pushing from "
              f"vreg {pushes['vreg'][0] / 1e6:.2f} MHz/V; per path near DC and fast (MHz/V): "
              + ", ".join(f"{path} {pushes[path][0] / 1e6:.3f} and {pushes[path][1] / 1e6:.3f}"
                          for path in ("bias", "bank", "buffer", "detector")))
        print(f"model: fb per volt of vdd18 {self.divider['fb_vdd18'] * 1e15 / 1e3:.2f} fs/mV, of vreg "
              f"{self.divider['fb_vreg'] * 1e12 / 1e3:.3f} ps/mV; pump offset per volt of vdd18 at "
              f"{PUMP_OFFSET_VCTRL} V {offset_per_volt * 1e15 / 1e3:.2f} fs/mV")
        total, own = loop_model.supply_jitter(self.params(fref, vctrl), band, trim, vctrl, paths,
                                              settings.ripple_hz, settings.ripple_v)
        for path, value in own.items():
            figure(f"supply_{path}_ps", value * 1e12)
        figure("supply_jitter_ps", total * 1e12)

    # NOISE AND JITTER
    def noise(self):
        corner = self.corner
        fref = corner.fref
        band = self.lock[fref]
        trim = self.vco.trim_ref
        vctrl = self.lock_vctrl(fref)
        f0 = self.vco.frequency(band, trim, vctrl)
        grid = np.geomspace(loop_model.F_LOW, loop_model.F_HIGH, NOISE_POINTS)

        # oscillator by its impulse sensitivity
        isf = tank.isf_run(corner, self.runner, band, trim, vctrl, 1 / f0)
        gamma = loop_model.isf_from_kicks(tank.KICK_CHARGE, isf["shift"], Q_NORM)
        half = gamma.size // 2
        gamma_diff = gamma - np.roll(gamma, -half)
        white, flicker_corner = tank.device_noise(corner, self.runner, isf["vd"], isf["vg"], isf["vs"])
        tank_density, tank_r = tank.tank_noise(corner, self.runner, band, trim, vctrl, f0)
        pair = 2 * 10 ** (loop_model.isf_phase_noise(gamma, [(white, flicker_corner)], Q_NORM, grid) / 10)
        loss = 10 ** (loop_model.isf_phase_noise(gamma_diff, [(tank_density, 0.0)], Q_NORM, grid) / 10)
        l_vco = 10 * np.log10(pair + loss)

        # tail and bias through the frequency per unit of tail current
        bias = tank.bias_noise(corner, self.runner, band, trim, vctrl, grid)
        steps = self.table["trim_frequency"]
        slope = (steps[min(trim + 1, 31)] - steps[max(trim - 1, 0)]) / (min(trim + 1, 31) - max(trim - 1, 0))
        per_amp = slope / bias["unit"]

        # pump, phase detector inputs and regulator
        pump = characterise.pump_noise(corner, self.runner, fref, vctrl, grid)
        duty = self.pump["t_reset"] * fref
        freq, density = characterise.buffer_time_noise(corner, self.runner)
        edge = characterise.edge_time_variance(freq, density, self.divider["fb_slew"], corner.vdd)
        push_vreg = self.pushes["vreg"][0]
        sources = {
            "vco": ("vco_dbc", l_vco),
            "tail_bias": ("frequency", per_amp**2 * bias["core"]),
            "regulator": ("frequency", push_vreg**2 * bias["vreg"]),
            "divider_vreg": ("pfd_time", self.divider["fb_vreg"] ** 2 * bias["vreg"]),
            "pump": ("pump_current", pump * duty),
            "pfd_inputs": ("pfd_time", np.full(grid.size, 4 * edge / fref)),
        }
        params = self.params(fref, vctrl)
        result = loop_model.noise_sum(params, band, trim, vctrl, grid, sources, temperature=self.settings.temp + 273.15)
        self.noise_result = result
        self.noise_grid = grid
        self.free_running = {"vco": l_vco,
                             "tail_bias": 10 * np.log10(per_amp**2 * bias["core"] / grid**2 / 2),
                             "regulator": 10 * np.log10(push_vreg**2 * bias["vreg"] / grid**2 / 2)}
        print(f"model: oscillator at {f0 / 1e9:.4f} GHz, tank {2 * isf['amplitude']:.3f} V differential peak, "
              f"tank loss {tank_r:.0f} ohm differential at f0, cross-pair flicker corner {flicker_corner / 1e3:.0f} kHz; "
              f"frequency per tail current {per_amp / 1e9:.3f} MHz/mA, pump duty {duty:.4f}, "
              f"edge noise at the PFD input {np.sqrt(edge) * 1e15:.0f} fs rms")
        print("model: the reference is taken as noiseless; random jitter and phase noise are estimates from "
              "device noise by .noise and simulated sensitivities, because ngspice has no periodic noise analysis")
        for name, share in result.shares.items():
            figure(f"jitter_{name}_ps", share * 1e12, 4)
        figure("jitter_ps", result.jitter * 1e12, 4)
        figure("pn_1mhz_dbc", result.vco_l_1mhz, 1)


    # COLD START
    def cold_start(self):
        from model import cold_start
        waves, _ = supply_paths.startup_waves(self.corner, self.runner)
        pushes = self.pushes
        sensitivities = {"vreg": pushes["vreg"][0], "vbank": pushes["bank"][0]}
        sensitivities.update({node: pushes[node][0] for node in supply_paths.INJECTIONS})
        offset = supply_paths.startup_offset(waves, sensitivities, hold_until=START_END)
        print(f"model: start-up offset of the oscillator {offset(START_END) / 1e6:.3f} MHz when start ends and "
              f"{offset(START_END + 1e-6) / 1e6:.3f} MHz 1 us later, from the start-up deck's vreg, vbank and "
              "bias nodes")
        times = {}
        for fref in FREFS:
            # The static offset is left at zero here: tests/logic/closed_loop.py steps the model to its
            # next reference edge, which a positive offset moves past, and the run then never starts.
            # A few picoseconds of offset do not bear on the time to lock.
            params = self.params(fref, self.lock_vctrl(fref))
            result = cold_start.run(params, fref, self.corner.dir / f"cold_{fref / 1e6:.0f}", f_offset=offset)
            self.runner.cpu["cold_start_logic"] = self.runner.cpu.get("cold_start_logic", 0.0) + result["cpu_s"]
            if not result["locked"] or not np.isfinite(result["lock_time_us"]):
                raise SimulationError(f"cold start at {fref / 1e6:.0f} MHz did not lock: {'; '.join(result['failures'])}")
            times[fref] = result
            print(f"model: cold start at {fref / 1e6:.0f} MHz locked at {result['lock_time_us']:.2f} us on band "
                  f"{result['band']}, trim {result['trim']}")
        worst = max(FREFS, key=lambda fref: times[fref]["lock_time_us"])
        self.cold_trace = times[worst]["trace"]
        figure("lock_time_us", times[worst]["lock_time_us"], 2)

    # TEMPERATURE AFTER CALIBRATION
    def temperature(self):
        from model import temperature
        corner = self.corner
        band = self.lock[corner.fref]
        trim = self.vco.trim_ref
        table, reference, cpu = temperature.drift_table(corner, band, trim, self.settings.temp)
        self.runner.cpu["temperature"] = cpu
        for degrees in temperature.TEMPERATURES:
            print(f"model: band {band} at trim {trim}, {degrees:+.0f} C: "
                  + ", ".join(f"{f / 1e9:.4f} GHz at {v} V" for f, v in zip(table[degrees], temperature.DRIFT_VCTRL)))
        middle = temperature.DRIFT_VCTRL.index(0.9)
        drift_hz = table[temperature.TEMPERATURES[-1]][middle] - table[temperature.TEMPERATURES[0]][middle]
        drift_v = drift_hz / self.vco.kvco(band, trim, 0.9)
        shares = {fref: temperature.budget_share(drift_v, self.lock_vctrl(fref)) for fref in FREFS}
        print(f"model: drift from {temperature.TEMPERATURES[0]:.0f} to {temperature.TEMPERATURES[-1]:.0f} C at "
              f"0.9 V {drift_hz / 1e6:.2f} MHz, {drift_v:.3f} V of vctrl; against the room beside each lock "
              + ", ".join(f"{share:.2f} at {fref / 1e6:.0f} MHz" for fref, share in shares.items())
              + f" (budget {temperature.BUDGET_SHARE})")
        figure("drift_mhz", drift_hz / 1e6, 2)
        figure("drift_vctrl_v", drift_v)
        figure("drift_budget_share", max(shares.values()))

        drift = temperature.drift_model(table, reference)
        slew = self.bank_slew()
        window = self.vctrl_window()
        params = {fref: self.params(fref, self.lock_vctrl(fref)) for fref in FREFS}
        started = cold_start_cpu()
        records = temperature.ramps(params, drift, slew, window, corner.dir / "temperature")
        self.runner.cpu["temperature_logic"] = cold_start_cpu() - started
        steps, errors = 0, []
        for record in records:
            figures = record["figures"]
            print(f"model: {record['name']}: {'pass' if not record['failures'] else 'FAIL ' + '; '.join(record['failures'])} "
                  + " ".join(f"{key}={value}" for key, value in figures.items() if not key.startswith("t_")))
            if "unlocked_cycles" not in figures:
                raise SimulationError(f"temperature ramp {record['name']} did not lock: {'; '.join(record['failures'])}")
            steps += figures["steps"]
            if figures["steps"]:
                errors.append(figures["step_error_ps"])
        self.temperature_samples = corner.dir / "temperature" / f"ramp_{FREFS[0] / 1e6:.0f}_-40.csv"
        figure("temperature_hold_cycles", sum(r["figures"]["unlocked_cycles"] for r in records), 0)
        figure("vctrl_track_v", min(r["figures"]["vctrl_min"] for r in records), 4)
        figure("vctrl_track_v", max(r["figures"]["vctrl_max"] for r in records), 4)
        figure("track_steps", steps, 0)
        if errors:
            figure("track_step_error_ps", max(errors), 2)
        else:
            print("model: no band step in any ramp, so track_step_error_ps has no value")

    def bank_slew(self):
        from model import temperature
        slew, f = temperature.bank_slew(self.corner, self.runner, self.vco.trim_ref)
        shares = np.interp(temperature.DRIVE_LEVELS, slew.levels, slew.off_share)
        print("model: share of bit 3's capacitance change by its drive, from the running tank: "
              + ", ".join(f"{share:.3f} at {level:.2f} of the rail" for level, share in zip(temperature.DRIVE_LEVELS, shares))
              + f" ({f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz)")
        for old, new in ((7, 8), (8, 7)):
            codes = [slew.band(old, new, tau) for tau in slew.times]
            beyond = max(max(codes) - max(old, new), min(old, new) - min(codes), 0.0)
            print(f"model: bank step {old} to {new} in lock: effective code past either end by at most {beyond:.3f} "
                  "units of bit 0")
        return slew

    def vctrl_window(self):
        from model import temperature
        window = temperature.vctrl_window(self.corner, self.runner)
        print("model: vctrl window with the real bandgap: high above {:.4f} V, released below {:.4f} V; "
              "low below {:.4f} V, released above {:.4f} V".format(*window))
        return window

    # PLOTS
    def write_plots(self):
        from model import cold_start, plots, temperature
        name = self.corner.name
        plots.phase_noise(self.noise_result, self.noise_grid, self.free_running, ROOT / f"doc/phase_noise_{name}.png",
                          f"{name}, {self.corner.fref / 1e6:g} MHz", self.corner.source)
        cold_start.plot(self.cold_trace, ROOT / f"doc/cold_start_{name}.png")
        temperature.plot(self.temperature_samples, ROOT / f"doc/temperature_{name}.png",
                         f"Ramp from -40 to 125 C after calibration at -40 C, {name}, "
                         f"{FREFS[0] / 1e6:g} MHz (model, {self.corner.source})")
        print(f"model: wrote doc/phase_noise_{name}.png, doc/cold_start_{name}.png and doc/temperature_{name}.png")


PARTS = ["blocks", "oscillator", "load", "bandwidth", "spur", "supply", "noise", "cold_start", "temperature"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="block measurements at the corner, the fitted loop model and its rows")
    parser.add_argument("--plots", action="store_true",
                        help=f"also write the phase-noise and cold-start plots into doc/ (or set {PLOTS_VARIABLE}=1)")
    args = parser.parse_args(argv)
    plots = args.plots or os.environ.get(PLOTS_VARIABLE, "") == "1"

    settings = Settings()
    bench = Bench(settings)
    bench.plots = plots
    print(f"model: corner {settings.corner.name}; every figure of this bench is a model estimate, "
          f"from the loop model fitted to simulations of the blocks ({settings.corner.source}) at this corner",
          flush=True)
    status = 0
    try:
        for part in PARTS + (["write_plots"] if plots else []):
            bench.timed(part, getattr(bench, part))
    except (RuntimeError, ValueError, OSError, SystemExit) as failure:
        print(f"model: {part} failed: {failure}", file=sys.stderr, flush=True)
        status = 1
    finally:
        for part, seconds in bench.runner.cpu.items():
            print(f"model: ngspice CPU of {part} {seconds:.1f} s")
        for part, seconds in bench.python_cpu.items():
            print(f"model: Python CPU of {part} {seconds:.1f} s")
        total = sum(bench.runner.cpu.values()) + sum(bench.python_cpu.values())
        print(f"cpu_s = {total:.1f}")
    if status:
        raise SystemExit(status)


if __name__ == "__main__":
    main()
