# CPU time of the CI sign-off run

One `.ci/run` on a clean clone of the commit that drew the VCO core, with an empty HOME, on 8
cores, took 35.4 minutes of wall time and 146.2 CPU-minutes (user 8681 s and system 89 s of every
child, from /usr/bin/time). It runs `signoff run signoff/vco_core.toml` and then
`signoff run signoff/pll.toml`; both verdicts were SIGNOFF OPEN. The PLL's spec check took 1663 s
and its three faults 391 s after it.

The table gives each bench's runs, every one of them with the extracted core where the bench holds
the core. The time of a run is read from its run folder (first file to last), which on a busy
machine is a little more than its CPU time, because every ngspice run has one thread.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 40.8 | 408 s |
| model | 3 | 19.9 | 433 s |
| pump | 90 | 18.2 | 29 s |
| supply | 1 | 13.9 | 837 s |
| vco | 3 | 13.3 | 271 s |
| amplitude | 3 | 6.8 | 150 s |
| bypass | 1 | 6.1 | 365 s |
| detect | 3 | 5.0 | 104 s |
| divider | 3 | 3.2 | 68 s |
| ldo | 3 | 2.6 | 59 s |
| lockwin | 3 | 1.2 | 25 s |
| logic | 1 | 0.8 | 48 s |
| startup | 3 | 0.3 | 6 s |
| core (vco_core.toml) | 3 | 0.9 | 18 s |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.6 | |
| fault loop_filter_c1_width (model at tt) | 1 | 6.5 | |
| fault lock_window_restart (logic) | 1 | 0.6 | |
| fault vco_core_drive_lanes (layout and lvs) | 1 | 0.1 | |

The run before the core was drawn (a clean clone of the commit that recorded the previous CI time)
took 26.5 minutes and 109.8 CPU-minutes. The extracted core costs about 36 CPU-minutes more. Its
69 merged devices and 344 wiring capacitors make every oscillator run slower (the
vco bench from about 3.3 to 4.4 minutes a corner, the supply bench from 10.7 to 13.9 minutes), and
the loop and model benches run it in every calibration deck.

On 2 cores of this machine's speed the run would take about 75 minutes, and on 8 cores of a
machine 2.5 times slower about 90 minutes, both inside the 120-minute limit. The supply
bench is the longest single run (14 minutes here, about 35 minutes on the slower machine against
its limit of 45), then the model and loop runs (7 minutes here, about 18 there, against 45 and
60).
