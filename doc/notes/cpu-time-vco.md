# CPU time of the vco bench

One run of benches/vco.sp is 60 transients of 11 to 12 ns (16 bands at three control voltages, six gain points, two pushing steps, the trim estimate) plus one 30 ns start-up run and two 20 ns trip runs, at steps of 1/52 of a period. Every run restarts from the operating point and counts 20 cycles from 5 ns.

| Corner | signoff sim, user CPU |
|---|---|
| tt | 200 s, 214 s on a repeat |
| ss | 194 s |
| ff | 129 s |

tt and ss ran side by side, ff alone. The counting window starts before the tail mirror's gate has settled from the start-up (13 ns time constant), which lowers every frequency by about 0.1% at tt (4 to 5 MHz). The error is common to neighbouring bands and control points, so steps, overlap, reach and gain move by much less.

The bench now also repeats the top-code and trip runs with vreg at the rail (30 ns and two of
20 ns) and runs the bypass stress case (12 ns and 16 ns), and the circuit gained the bandgap
(for the detector's reference), the detector's follower, the buffer's followers and the bias
filters and switches. On a machine shared with other simulations (signoff sim, user CPU,
schematic):

| Corner | user CPU |
|---|---|
| tt | 341 s |
| ss | 356 s |
| ff | 378 s |

A run of the bench before the bypass runs and the bandgap were added took 228 s at tt on the
same machine. The new runs, devices and machine load together add about 110 s, which takes the
bench above the 130 to 210 s a corner of the earlier runs. It was not split further.
The mirror gates now sit behind a 5 kHz filter, so the 13 ns settling described above is gone.

