# CPU time of the pump bench

One run of benches/pump.sp is one operating point for the leak and six transients of 14 ns (two for the pump currents, one at dt = 0 and two around the null). Each transient takes about 0.7 to 1.2 s of analysis with reltol 1e-4 and steps of at most tper/200.

| Run | CPU, ngspice user time |
|---|---|
| tt, vctrl 0.9 V, mismatch sample 1 | 4.5 s |
| ss, vctrl 0.9 V, mismatch sample 1 | 4.2 s |
| ff, vctrl 0.9 V, mismatch sample 1 | 5.9 s |

The row static_phase_error runs the bench 90 times (10 samples, 3 control voltages, 3 corners), about 7.5 minutes of CPU in all. signoff sim with -j 2 took 73 to 93 s of wall time for the 30 runs of one corner.
