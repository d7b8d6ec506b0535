# CPU time of the vco bench

One run of benches/vco.sp is 60 transients of 11 to 12 ns (16 bands at three control voltages, six gain points, two pushing steps, the trim estimate) plus one 30 ns start-up run and two 20 ns trip runs, at steps of 1/52 of a period. Every run restarts from the operating point and counts 20 cycles from 5 ns.

| Corner | signoff sim, user CPU |
|---|---|
| tt | 200 s, 214 s on a repeat |
| ss | 194 s |
| ff | 129 s |

tt and ss ran side by side, ff alone. The counting window starts before the tail mirror's gate has settled from the start-up (13 ns time constant), which lowers every frequency by about 0.1% at tt (4 to 5 MHz). The error is common to neighbouring bands and control points, so steps, overlap, reach and gain move by much less.
