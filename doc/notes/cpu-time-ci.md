# CPU time of the CI sign-off run

One `.ci/run` on a clean clone of commit be8cc2e (the whole loop on the drawn core: no node shunt,
the pump at 100 uA with the filter's R at 34 kohm, the crossing rows and the push bench), with an
empty HOME, on 8 cores, took 32.2 minutes of wall time and 138.0 CPU-minutes (user 8192 s and
system 91 s of every child, from /usr/bin/time). It runs the unit tests, `signoff run
signoff/vco_core.toml` and then `signoff run signoff/pll.toml`; both verdicts were SIGNOFF OPEN.
The PLL's spec check took 1497 s and its three faults 373 s after it. Nothing else ran on the
machine during it.

The table gives each bench's runs, every one of them with the extracted core where the bench holds
the core. The time of a run is read from its run folder (first file to last), which on a busy
machine is a little more than its CPU time, because every ngspice run has one thread. The flow
bench uses two cores, so its CPU time (587.9 s, printed by the bench) is above its wall time.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 36.4 | 382 s |
| model | 3 | 19.3 | 415 s |
| pump | 90 | 15.3 | 23 s |
| supply | 1 | 11.7 | 705 s |
| vco | 3 | 11.1 | 227 s |
| flow (CPU time, two cores) | 1 | 9.8 | 372 s of wall time |
| amplitude | 3 | 5.2 | 112 s |
| bypass | 1 | 5.0 | 302 s |
| detect | 3 | 5.0 | 101 s |
| divider | 4 | 3.3 | 54 s |
| ldo | 4 | 2.7 | 48 s |
| lockwin | 3 | 1.2 | 26 s |
| push | 1 | 0.7 | 41 s |
| logic | 1 | 0.6 | 38 s |
| startup | 5 | 0.5 | 6 s |
| core (vco_core.toml) | 3 | 0.7 | 14 s |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 3.7 | |
| fault loop_filter_c1_width (model at tt) | 1 | 6.2 | |
| fault lock_window_restart (logic) | 1 | 0.6 | |
| fault vco_core_drive_lanes (layout and lvs) | 1 | 0.1 | |

The loop bench's own cpu_s lines give 250 to 354 CPU-seconds a run, of which the locked ten cycles
on transistors take 106 to 150 s, the open run 21 to 50 s and the calibration's oscillator decks 46
to 68 s.

The CI run of commit 6881460 took 32.8 minutes and 133.0 CPU-minutes. This run adds the crossing
rows (divider, ldo and startup at ss and -40 C, startup and push at ff, 125 C and 1.71 V) for about
2 CPU-minutes; the push_bank_fast_hot_low row uses the push bench (41 s) in place of a whole vco
run at that crossing (about 5 minutes, `cpu-time-vco.md`). The CI run of commit 693b362 took 50.1
minutes and 182 CPU-minutes, but shared the machine with the whole-loop runs, so it is not compared
here.

The supply bench is the longest single run, and signoff starts it well into the spec check, so it
sets the end of the check. On 2 cores of this machine's speed the CI would take about 70 minutes,
and on 8 cores of a machine 2.5 times slower about 80 minutes, both inside the 120-minute limit.
The supply bench would take about 30 minutes on the slower machine against its limit of 45, the
model and loop runs about 17 against 45 and 60, and the flow about 16 against 40.
