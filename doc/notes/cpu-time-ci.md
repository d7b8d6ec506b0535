# CPU time of the CI sign-off run

One `.ci/run` on a clean clone of commit cb82a28 (the loop and bypass benches' CI time-out at 30
minutes, the whole loop through benches/loop_whole.toml, and the pending row signoff_cost), with an
empty HOME, on 8 cores, took 43.8 minutes of wall time and 204.0 CPU-minutes (user 12113 s and
system 126 s of every child, from /usr/bin/time). Both verdicts were SIGNOFF OPEN with the same 67
of 72 spec items and four faults as the run of 36e65aa, and a datasheet made from its folders is
the same, line for line, as the one made from 36e65aa's. The PLL's spec check took 1962 s and its
four faults 584 s after it. Nothing else ran on the machine during it. Just after it the kit's
plain `.lib` call took 17.5 s of CPU (17.1 s user, 0.4 s system), against 16.0 s after the run of
36e65aa an hour before, so the machine was again slower. It is above the plan's Sign-off cost, and
so are the supply run (863 s) and the model run at tt (619 s) against 10 minutes a run, and the
faults that rerun the model bench (9.7 minutes) and the vco bench (4.4) against 3 minutes.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 53.2 | 528 s |
| model | 3 | 29.6 | 619 s |
| pump | 90 | 21.4 | 40 s |
| vco | 3 | 15.1 | 313 s |
| supply | 1 | 14.4 | 863 s |
| bypass | 1 | 7.3 | 441 s |
| detect | 3 | 6.8 | 138 s |
| amplitude | 3 | 6.1 | 132 s |
| temperature | 3 | 5.9 | 120 s |
| flow (wall time, two cores) | 1 | 5.4 | 326 s |
| divider | 4 | 4.2 | 72 s |
| ldo | 4 | 3.1 | 57 s |
| feedback | 1 | 3.0 | 179 s |
| logic | 1 | 1.8 | 111 s |
| lockwin | 3 | 1.3 | 26 s |
| vctrlwin | 3 | 0.9 | 21 s |
| push | 1 | 0.8 | 49 s |
| startup | 5 | 0.5 | 6 s |
| fault loop_filter_c1_width (model at tt) | 1 | 9.7 | |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.4 | |
| fault lock_window_restart (logic) | 1 | 1.7 | |
| fault track_window_swapped (logic) | 1 | 1.7 | |

The loop bench's longest run, 528 s, is the base of its CI time-out of 30 minutes (three times
it is 26.4 minutes).

## Earlier runs

One `.ci/run` on a clean clone of commit 36e65aa (documents and the datasheet generator only; the
circuits, benches and configurations of the CI run of 8341420), with an empty HOME, on 8 cores,
took 41.6 minutes of wall time and 192.9 CPU-minutes (user 11448 s and system 125 s of every child,
from /usr/bin/time). Both verdicts were SIGNOFF OPEN, with the same 67 of 72 spec items and four
faults as the run of 8341420, and the datasheet made from it has the same figures. The PLL's spec
check took 1820 s and its four faults 593 s after it. Nothing else ran on the machine during it.
Just after it the kit's plain `.lib` call took 16.0 s of CPU (15.6 s user, 0.4 s system), against
14.7 s just after the run of 8341420 (with a whole-loop run beside it then), and the benches took
0 to 22% longer than there (supply 13.0 against 13.0 minutes, loop 49.6 against 44.1, pump 19.6
against 16.1) on the same decks, so the machine ran slower in this session. It is above the plan's Sign-off cost of 25 minutes and 120 CPU-minutes. No bench was made
cheaper.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 49.6 | 485 s |
| model | 3 | 28.6 | 603 s |
| pump | 90 | 19.6 | 33 s |
| vco | 3 | 13.9 | 278 s |
| supply | 1 | 13.0 | 778 s |
| bypass | 1 | 6.8 | 405 s |
| detect | 3 | 6.5 | 133 s |
| amplitude | 3 | 5.9 | 131 s |
| temperature | 3 | 5.5 | 113 s |
| flow (wall time, two cores) | 1 | 5.3 | 316 s |
| divider | 4 | 4.1 | 68 s |
| ldo | 4 | 3.0 | 53 s |
| feedback | 1 | 2.5 | 150 s |
| logic | 1 | 1.9 | 112 s |
| lockwin | 3 | 1.2 | 25 s |
| vctrlwin | 3 | 0.8 | 17 s |
| push | 1 | 0.7 | 42 s |
| startup | 5 | 0.4 | 5 s |
| fault loop_filter_c1_width (model at tt) | 1 | 9.8 | |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.7 | |
| fault lock_window_restart (logic) | 1 | 1.7 | |
| fault track_window_swapped (logic) | 1 | 1.7 | |

One `.ci/run` on a clean clone of commit 8341420 (the retimer's preamplifier and split-bias first
stage, and the feedback bench), with an empty HOME, on 8 cores, took 38.1 minutes of wall time and
172.3 CPU-minutes (user 10230 s and system 106 s of every child, from /usr/bin/time). Both verdicts
were SIGNOFF OPEN. The PLL's spec check took 1708 s and its four faults 512 s after it. Nothing else
ran on the machine during it. On the same machine, just after it, the kit's plain `.lib` call took
14.7 s of CPU while one whole-loop run shared the machine.

That is above the plan's Sign-off cost of 25 minutes and 120 CPU-minutes, as the run of 7f54a34
was. The feedback bench adds one run of 2.6 minutes at ss and -40 C: about 10 s for the
regulator's start and about 75 s for each of its two runs of the chain. Every other bench took
about what it took in the run of 7f54a34. No bench was made cheaper in this step.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 44.1 | 446 s |
| model | 3 | 25.6 | 548 s |
| pump | 90 | 16.1 | 25 s |
| supply | 1 | 13.0 | 783 s |
| vco | 3 | 11.8 | 237 s |
| bypass | 1 | 6.1 | 368 s |
| detect | 3 | 6.1 | 123 s |
| amplitude | 3 | 5.7 | 128 s |
| temperature | 3 | 5.3 | 108 s |
| flow (wall time, two cores) | 1 | 4.9 | 291 s |
| divider | 4 | 3.8 | 63 s |
| ldo | 4 | 2.8 | 48 s |
| feedback | 1 | 2.6 | 154 s |
| logic | 1 | 1.5 | 92 s |
| lockwin | 3 | 1.1 | 22 s |
| vctrlwin | 3 | 0.8 | 18 s |
| push | 1 | 0.7 | 43 s |
| startup | 5 | 0.4 | 5 s |
| fault loop_filter_c1_width (model at tt) | 1 | 8.5 | |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.1 | |
| fault lock_window_restart (logic) | 1 | 1.4 | |
| fault track_window_swapped (logic) | 1 | 1.3 | |

The time of a run is read from its run folder (first file to last). Every ngspice run has one
thread, so on a machine with no other load it is close to the run's CPU time.

One `.ci/run` on a clean clone of commit 7f54a34 (band tracking, the flat-amplitude tail reference,
the temperature and window benches and the temperature ramps of the model bench), with an empty
HOME, on 8 cores, took 38.4 minutes of wall time and 172.4 CPU-minutes (user 10238 s and system
108 s of every child, from /usr/bin/time). Both verdicts were SIGNOFF OPEN. The PLL's spec check
took 1725 s and its four faults 520 s after it. Nothing else ran on the machine during it.

That is above the 150 CPU-minutes that the CI aims at. Every bench that did not change ran 6 to 16%
longer than in the CI run of commit 61b20b5 an hour earlier on the same machine (loop 43.1 against
37.7 minutes, vco 11.6 against 10.9, pump 15.6 against 15.0), which took 155.3 CPU-minutes and 34.0
minutes with the same benches and longer ramps (it ended SIGNOFF FAIL on the supply bench's operating
point, mended in 7f54a34), so the machine itself was slower during this run.
The additions of this step cost about 17 CPU-minutes: the temperature ramps, drift runs, window and
bank-step decks in the model bench (about 2.5 minutes a corner, and again in the filter fault, which
reruns the whole model bench at tt), the temperature bench (5.9 minutes), the vctrlwin bench (0.9),
the tracking cases of the logic bench (1.3) and the new tracking fault (1.3). The cheapest way back
under 150 is a model bench that the filter fault can run without its temperature part, which is
not built.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 43.1 | 489 s |
| model | 3 | 26.2 | 563 s |
| pump | 90 | 15.6 | 23 s |
| supply | 1 | 13.4 | 803 s |
| vco | 3 | 11.6 | 233 s |
| bypass | 1 | 6.8 | 406 s |
| detect | 3 | 6.4 | 133 s |
| amplitude | 3 | 6.0 | 126 s |
| temperature | 3 | 5.9 | 121 s |
| flow (wall time, two cores) | 1 | 5.3 | 316 s |
| divider | 4 | 3.8 | 66 s |
| ldo | 4 | 3.0 | 52 s |
| logic | 1 | 1.9 | 112 s |
| lockwin | 3 | 1.1 | 23 s |
| vctrlwin | 3 | 0.9 | 19 s |
| push | 1 | 0.8 | 47 s |
| startup | 5 | 0.4 | 6 s |
| fault loop_filter_c1_width (model at tt) | 1 | 8.6 | |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 4.4 | |
| fault lock_window_restart (logic) | 1 | 1.4 | |
| fault track_window_swapped (logic) | 1 | 1.3 | |

The time of a run is read from its run folder (first file to last). Every ngspice run has one
thread, so on a machine with no other load it is close to the run's CPU time.

The CI run of commit 84702f8: one `.ci/run` on a clean clone (the whole loop on the drawn core, with the
crossing changes to the trim switches, the regulator's replica and the retimer), with an empty
HOME, on 8 cores, took 31.5 minutes of wall time and 135.0 CPU-minutes (user 8014 s and system
86 s of every child, from /usr/bin/time). It runs the unit tests, `signoff run
signoff/vco_core.toml` and then `signoff run signoff/pll.toml`; both verdicts were SIGNOFF OPEN.
The PLL's spec check took 1460 s and its three faults 370 s after it. Nothing else ran on the
machine during it.

The table gives each bench's runs, every one of them with the extracted core where the bench holds
the core. The time of a run is read from its run folder (first file to last), which on a busy
machine is a little more than its CPU time, because every ngspice run has one thread. The flow
bench uses two cores, so its CPU time (553.9 s, printed by the bench) is above its wall time.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| loop (two-run method) | 7 | 35.4 | 365 s |
| model | 3 | 18.6 | 394 s |
| pump | 90 | 15.0 | 22 s |
| supply | 1 | 11.5 | 688 s |
| vco | 3 | 10.9 | 221 s |
| flow (CPU time, two cores) | 1 | 9.2 | 356 s of wall time |
| detect | 3 | 6.2 | 125 s |
| amplitude | 3 | 4.8 | 104 s |
| bypass | 1 | 4.8 | 291 s |
| divider | 4 | 3.3 | 52 s |
| ldo | 4 | 2.4 | 42 s |
| lockwin | 3 | 1.1 | 23 s |
| push | 1 | 0.7 | 40 s |
| logic | 1 | 0.6 | 38 s |
| startup | 5 | 0.5 | 6 s |
| core (vco_core.toml) | 3 | 0.7 | 14 s |
| fault bank_driver_bits_swapped (vco at tt) | 1 | 3.7 | |
| fault loop_filter_c1_width (model at tt) | 1 | 6.1 | |
| fault lock_window_restart (logic) | 1 | 0.6 | |
| fault vco_core_drive_lanes (layout and lvs) | 1 | 0.1 | |

The loop bench's own cpu_s lines give 247 to 336 CPU-seconds a run. The detect bench's longer trip
ramp (1.3 us in place of 1.0 us, `amp_detect-trip-ramp.md`) costs about 1.2 minutes more over its
three runs than in the CI run of be8cc2e.

The CI run of be8cc2e, on the circuits before the crossing changes, took 32.2 minutes and 138.0
CPU-minutes alone on the machine. The CI run of 7290acc, on the same circuits as 84702f8, took 36.5
minutes and 149.7 CPU-minutes while one whole-loop run (`make loop`) shared the machine, and the
CI run of 693b362 took 50.1 minutes and 182 CPU-minutes beside several. A second load on the
machine raises the CPU time that the same runs take, so we plan with the figure of a run alone.

The supply bench is the longest single run, and signoff starts it well into the spec check, so it
sets the end of the check. On 2 cores of this machine's speed the CI would take about 70 minutes,
and on 8 cores of a machine 2.5 times slower about 80 minutes, both inside the 120-minute limit.
The supply bench would take about 30 minutes on the slower machine against its limit of 45, the
model and loop runs about 17 against 45 and 60, and the flow about 15 against 40.
