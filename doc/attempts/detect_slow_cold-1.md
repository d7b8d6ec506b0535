# detect_slow_cold, attempt 1: trip ramp to 0.34 V

- benches/amp_detect.sp: the trip ramp turns at 0.34 V instead of 0.37 V, at the same 0.2 mV/ns. It falls from 0.43 V at 400 ns to 0.34 V at 850 ns and rises back to 0.43 V at 1300 ns, and the run is 1.3 us long.
- The windows of crossing_fall and crossing_rise, and of the detector and comparator current averages, follow the ramp.
- No subcircuit is changed.

Cause traced first (`doc/notes/amp_detect-trip-ramp.md`). With the turn at 0.37 V, amp_low rose at 731 ns, 31 ns after the ramp had turned at 700 ns. The bandgap of the earlier pass gives the same run, and the 0.1 mV/ns deck from before f083f6e finds the edge 1.4 ns before its turn.

| Figure (detect, schematic) | slow_cold before | slow_cold after | tt after | ss after | ff after |
|---|---|---|---|---|---|
| crossing_fall | no edge | 725.5 ns | 636.2 ns | 682.1 ns | 604.8 ns |
| trip_mv | none | 378.2 | 394.0 | 386.4 | 398.5 |
| buffer_swing_mv (at least 300) | none printed (317.4 in the log) | 317.4 | 399.0 | 324.1 | 441.4 |
| buffer_ma (at most 3) | none printed (1.43 in the log) | 1.430 | 2.189 | 1.646 | 2.820 |
| detect_settle_ns (at most 100) | none printed (9.61 in the log) | 9.606 | 7.858 | 8.615 | 7.000 |

Runs: `signoff sim benches/crossings.toml detect --corner slow_cold` (111.9 s of user CPU, machine loaded near 11 on 8 cores) and `signoff sim signoff/pll.toml detect --corner tt,ss,ff -j 3` (332.8 s for the three), whose rows buffer_swing, buffer_current and detect_settle are met. `signoff sim benches/crossings.toml detect --corner fast_hot_low,slow_passives_low,fast_passives_high -j 3` (336.0 s) finds both edges at every other crossing. The nearest edge to the ramp's ends is the rising one at fast_hot_low, 411.0 mV against the 0.43 V top.

Not run: the vco, amplitude, model, loop and supply benches. No subcircuit that they hold changed, and they do not hold this deck.

Outcome: kept. The detect bench gives every figure at slow_cold, and the rows at tt, ss and ff are met with the same figures as before.
