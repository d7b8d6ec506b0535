# CPU time of the pump bench

One run of benches/pump.sp is one operating point for the leak and six transients of 14 ns (two for the pump currents, one at dt = 0 and two around the null). Each transient takes about 0.7 to 1.2 s of analysis with reltol 1e-4 and steps of at most tper/200. At vctrl = 1.3 V two more transients with steps of at most tper/8000 take the null again with vdd18 20 mV higher, about 8 s each.

| Run | CPU, user time of signoff sim |
|---|---|
| tt, vctrl 0.9 V, mismatch sample 1 | 4.5 s |
| ss, vctrl 0.9 V, mismatch sample 1 | 4.2 s |
| ff, vctrl 0.9 V, mismatch sample 1 | 5.9 s |
| ss, vctrl 1.3 V, samples 1 to 4, before the supply step | 18.2 s |
| ss, vctrl 1.3 V, samples 1 to 4, with the supply step | 38.6 s |
| tt, vctrl 1.3 V, samples 1 and 2 | 23.7 s |
| ff, vctrl 1.3 V, samples 1 and 2 | 22.9 s |
| ss, whole row (10 samples at 0.5, 0.9 and 1.3 V), supply step at tper/2000 | 179 s |
| ss, vctrl 1.3 V, samples 1 to 10, supply step at tper/8000 | 256 s |
| tt, vctrl 1.3 V, samples 1 to 10, supply step at tper/8000 | 262 s |
| ff, vctrl 1.3 V, samples 1 to 10, supply step at tper/8000 | 244 s |
| static_phase_error, 90 runs at tt, ss and ff, supply step at tper/8000 | 1102 s |

The row static_phase_error runs the bench 90 times (10 samples, 3 control voltages, 3 corners), about 18 to 20 minutes of CPU in all with the supply step at tper/8000. signoff sim with -j 2 took 564 s of wall time for the 90 runs.
