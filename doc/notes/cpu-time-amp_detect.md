# CPU time of the amp_detect bench

One run of benches/amp_detect.sp is a single transient of 1.6 us at steps of at most 5 ps (50 a cycle at 4 GHz). The buffer is driven for the first 100 ns, the detector steps take the next 250 ns and the trip ramps the last 1.2 us. The figures below are ngspice's own rusage from runs of the deck by signoff sim on a configuration that lists the bench (schematic).

| Corner | ngspice analysis time | signoff sim, user CPU |
|---|---|---|
| tt | 76.2 s | 77.2 s |
| ss | 78.3 s | 79.4 s |
| ff | 72.5 s | 73.4 s |

Earlier runs of the same deck on a less busy machine took 62 to 69 s.

Most of the time goes to the trip ramps. Halving the ramp time would save about 30 s a corner, but the comparator's lag grows and the mean of the two crossings then depends more on how evenly it lags each way.
