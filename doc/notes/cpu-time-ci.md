# CPU time of the CI sign-off run

One `.ci/run` on a clean clone with an empty HOME, on 8 cores, took 43.5 minutes of wall time and
184.7 CPU-minutes (user and system time of every child, from /usr/bin/time). Four crossing runs
of the vco and amplitude benches shared the machine for its first minutes. The verdict was SIGNOFF
OPEN. The spec check took 1754 s and the three faults 835 s after it.

The table gives each bench's runs. The time of a run is read from its run folder (first file to
last), which on a busy machine is a little more than its CPU time, because every ngspice run has
one thread. Time points are the transient rows that ngspice wrote.

| Bench | Runs | Minutes, all runs | Longest run | Time points a run |
|---|---|---|---|---|
| loop (two-run method) | 7 | 49.2 | 464 s | 17,600 in the ten cycles on transistors |
| model | 3 | 21.2 | 446 s | |
| pump | 90 | 19.8 | 34 s | |
| vco | 3 | 15.8 | 325 s | 143,900 |
| supply | 1 | 14.4 | 865 s | 293,200 |
| detect | 3 | 7.4 | 152 s | 320,000 |
| amplitude | 3 | 5.7 | 120 s | 51,900 |
| bypass | 1 | 5.7 | 340 s | |
| divider | 3 | 3.5 | 80 s | 22,200 |
| ldo | 3 | 2.3 | 51 s | 4,400 |
| lockwin | 3 | 1.1 | 25 s | 59,700 |
| logic | 1 | 0.7 | 43 s | |
| startup | 3 | 0.2 | 5 s | 3,100 |
| fault bank_bits_swapped (vco at three corners) | 3 | about 14 | | |
| fault loop_filter_c1_width (model at three corners) | 3 | 21.4 | 436 s | |
| fault lock_window_restart (logic) | 1 | about 1 | | |

The run is over the 150 CPU-minutes and 40 minutes that CI aims at. On 2 cores of this machine's
speed it would take about 95 minutes, and on 8 cores of a machine 2.5 times slower about 60 to 75
minutes, both inside the 120-minute limit, with the supply bench the longest single run (about
36 minutes there against its limit of 45). The largest items to cut next are the loop bench's ten
cycles on transistors (130 to 170 s of each run), the fault on the model bench (the whole bench at
three corners) and the pump bench's fine-step supply runs at 1.3 V (about 15 s of each of 30 runs).
