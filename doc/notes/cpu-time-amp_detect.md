# CPU time of the amp_detect bench

One run of benches/amp_detect.sp is a single transient of 1.3 us at steps of at most 5 ps (50 a cycle at 4 GHz). The buffer is driven for the first 100 ns, the detector steps take the next 250 ns and the trip ramps (0.2 mV/ns each way, 0.43 to 0.34 V and back) the last 0.9 us. The ramps turned at 0.37 V and the run was 1.0 us long until the trip at slow_cold fell outside them (`amp_detect-trip-ramp.md`); the table below is from the 1.0 us deck. The ramps were 1.2 us long (0.1 mV/ns) until the CI run grew past its CPU aim. They give trip_mv and detect_ua, which no row judges, while the rows (buffer swing and current, detector settling) come from the first 350 ns. The figures below are ngspice's own rusage from runs of the deck by signoff sim on a configuration that lists the bench (schematic).

| Corner | ngspice analysis time | signoff sim, user CPU |
|---|---|---|
| tt | 76.2 s | 77.2 s |
| ss | 78.3 s | 79.4 s |
| ff | 72.5 s | 73.4 s |

Earlier runs of the same deck on a less busy machine took 62 to 69 s.

With the ramps of 1.6 us the CI run took 148 s a corner with every core busy. The 1.0 us deck took 88.4 s of analysis at tt (signoff sim, schematic, three other simulations on the machine) and read trip_mv 394.0 mV and trip_falling_mv 382.7 mV. At the faster ramp the comparator lags more, so trip_falling_mv sits about 11 mV below the static trip instead of 6 to 8 mV, and the mean of the two crossings depends a little more on how evenly it lags each way.

The 1.3 us deck took 111 to 112 s of user CPU a corner (signoff sim at tt, ss, ff and the four crossings, three runs at a time, machine loaded near 11 on 8 cores), about 30% more than the 1.0 us deck on the same machine. Its three CI runs add about 1.5 CPU-minutes.
