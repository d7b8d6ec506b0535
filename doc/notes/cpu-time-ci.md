# CPU time of the CI sign-off run

One `.ci/run` on a clean clone with an empty HOME, on 8 cores, took 31.3 minutes of wall time and
133.3 CPU-minutes (user 7914 s and system 84 s of every child, from /usr/bin/time). The verdict was
SIGNOFF OPEN. The spec check took 1514 s and the three faults 341 s after it.

The table gives each bench's runs. The time of a run is read from its run folder (first file to
last), which on a busy machine is a little more than its CPU time, because every ngspice run has
one thread. Time points are the transient rows that ngspice wrote at tt (for vco, detect and amplitude from this run, the others from the run before).

| Bench | Runs | Minutes, all runs | Longest run | Time points a run |
|---|---|---|---|---|
| loop (two-run method) | 7 | 43.1 | 415 s | 17,600 in the ten cycles on transistors |
| model | 3 | 20.5 | 437 s | |
| pump | 90 | 17.6 | 31 s | |
| vco | 3 | 12.0 | 243 s | 124,400 |
| supply | 1 | 12.2 | 730 s | 293,200 |
| bypass | 1 | 5.3 | 318 s | |
| amplitude | 3 | 5.1 | 108 s | 51,900 |
| detect | 3 | 4.9 | 99 s | 200,000 |
| divider | 3 | 2.9 | 65 s | 22,200 |
| ldo | 3 | 2.4 | 58 s | 4,400 |
| lockwin | 3 | 1.2 | 25 s | 59,700 |
| logic | 1 | 0.6 | 36 s | |
| startup | 3 | 0.3 | 6 s | 3,100 |
| fault bank_bits_swapped (vco at tt) | 1 | 3.6 | | |
| fault loop_filter_c1_width (model at tt) | 1 | 5.7 | | |
| fault lock_window_restart (logic) | 1 | 0.5 | | |

The run before this one took 43.5 minutes and 184.7 CPU-minutes. Three changes brought it down:

- The two circuit faults are judged on rows that repeat band_overlap and phase_margin at tt
  alone (band_overlap_typical and phase_margin_typical), so each reruns one corner of its bench
  instead of three. The faults took 36 CPU-minutes before and 9.8 now.
- The vco bench counts its 20 cycles from 3.5 ns instead of 5 ns (`cpu-time-vco.md`).
- The detector bench's trip ramps take 0.6 us instead of 1.2 us (`cpu-time-amp_detect.md`).

The rest of the drop is less contention: the same decks cost 15 to 45% more CPU time when every
core is busy, and the run now spends less of its time with eight simulations at once.

On 2 cores of this machine's speed the run would take about 70 minutes, and on 8 cores of a
machine 2.5 times slower about 45 to 55 minutes, both inside the 120-minute limit. The supply
bench is the longest single run (12 minutes here, about 31 minutes on the slower machine against
its limit of 45), then the model and loop runs (7 minutes here, about 18 there, against 45 and 60).
