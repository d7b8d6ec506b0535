# CPU time of the CI sign-off run

One `.ci/run` on a clean clone of commit 6881460 (the logic's flow, the datasheet generator and the
regulator's start-up change), with an empty HOME, on 8 cores, took 32.8 minutes of wall time and
133.0 CPU-minutes (user 7890 s and system 92 s of every child, from /usr/bin/time). It runs the
unit tests, `signoff run signoff/vco_core.toml` and then `signoff run signoff/pll.toml`; both
verdicts were SIGNOFF OPEN. The PLL's spec check took 1531 s and its three faults 373 s after it.
Nothing else ran on the machine during it.

The table gives each bench's runs, every one of them with the extracted core where the bench holds
the core. The time of a run is read from its run folder (first file to last), which on a busy
machine is a little more than its CPU time, because every ngspice run has one thread. The flow
bench uses two cores, so its CPU time (303 s, printed by the bench) is above its wall time.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 36.9 | 363 s |
| model | 3 | 17.8 | 377 s |
| pump | 90 | 15.4 | 24 s |
| supply | 1 | 12.6 | 758 s |
| vco | 3 | 11.4 | 233 s |
| amplitude | 3 | 5.2 | 112 s |
| bypass | 1 | 5.2 | 314 s |
| flow (CPU time, two cores) | 1 | 5.1 | 220 s of wall time |
| detect | 3 | 4.7 | 95 s |
| divider | 3 | 2.8 | 63 s |
| ldo | 3 | 2.6 | 60 s |
| lockwin | 3 | 1.2 | 24 s |
| logic | 1 | 0.5 | 31 s |
| startup | 3 | 0.3 | 5 s |
| core (vco_core.toml) | 3 | 0.9 | 19 s |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.0 | |
| fault loop_filter_c1_width (model at tt) | 1 | 6.2 | |
| fault lock_window_restart (logic) | 1 | 0.5 | |
| fault vco_core_drive_lanes (layout and lvs) | 1 | 0.1 | |

The previous CI run, on the commit that drew the core, took 35.4 minutes and 146.2 CPU-minutes
without the flow bench. The ngspice benches ran 9 to 24% faster this time (loop 40.8 to 36.9
minutes, amplitude 6.8 to 5.2). The only circuit change between the two runs is in the regulator
and the bandgap, and we have not looked at its effect on step counts, so we plan with the larger
figures of the earlier run.

The supply bench is the longest single run, and signoff started it about 13 minutes into the spec
check, so it sets the end of the check. On 2 cores of this machine's speed the run would take
about 70 minutes, and on 8 cores of a machine 2.5 times slower about 85 minutes, both inside the
120-minute limit. The supply bench would take about 32 minutes on the slower machine against its
limit of 45, the model and loop runs about 16 against 45 and 60, and the flow about 10 against 40.
