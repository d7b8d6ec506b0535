# Loop: whole transistor loop at every corner

CI judges the closed loop by the two-run method. The whole transistor loop stays available outside
CI, from the calibrated band and trim with vctrl held at the lock voltage that the calibration's
f(vctrl) gives, so the settling starts from a pure phase step of 700 ps. The run ends 20 reference
cycles after the loop model first holds the phase error within 50 ps, at most 400 cycles. It prints
the same figures as the two-run method, each naming the whole transistor loop, and compares the
model with it. The open run before it gives the oscillator's frequency at the lock voltage against
the calibration (osc offset, row osc_calibration_offset in CI).

```
LOOP_WHOLE=1 signoff sim benches/loop_whole.toml loop --corner tt --at fref=125e6 --out build/signoff/pll.sim.loop
```

`make loop` runs this line at tt and 125 MHz and draws doc/lock_tt.png from the folder it writes.
benches/loop_whole.toml is signoff/pll.toml with patience = 4, so the whole loop has 120 minutes
where the CI runs of the loop and bypass benches have 30.
`make loop-corners` runs benches/loop_corners.sh: the loop at tt and 125 MHz, at tt, ss and ff at
122 and 128 MHz, and the bypass at tt, JOBS at a time.

## Results

Runs on the extracted core with every other block from its schematic, on the circuits of the
whole-loop step (pump at 100 uA, filter of 34 kohm and 24 pF, no node shunt). The eight runs
shared the machine with the crossing runs and a sign-off run, and each bench then had a time-out of
60 minutes of wall time, which tt at 122 MHz passed (it ran 215 CPU-s before the time-out cut it).
tt at 125 MHz was cut the same way and was run again alone afterwards.

| Run (whole loop, extracted core) | Cycles | osc offset | start | lock | slope | count | sign | power | agreement | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| loop, tt, 125 MHz | 96 | -0.27 MHz | 700 ps | 41.17 ps | 0.47 ps/cycle | 0 | 1 | 12.51 mW | 18.14% | 1493.86 s |
| loop, tt, 122 MHz |  |  MHz |  ps |  ps |  ps/cycle |  |  |  mW |  | 214.62 s |
| loop, tt, 128 MHz | 85 | -0.82 MHz | 700 ps | 32.14 ps | 0.414 ps/cycle | 0 | 1 | 12.28 mW | 19.4% | 1968.32 s |
| loop, ss, 122 MHz | 52 | -0.2 MHz | 700 ps | 61.45 ps | -0.228 ps/cycle | 0 | 1 | 12.64 mW | 24.23% | 1503.24 s |
| loop, ss, 128 MHz |  |  MHz |  ps |  ps |  ps/cycle |  |  |  mW |  | 1082.64 s |
| loop, ff, 122 MHz | 98 | -0.22 MHz | 699.9 ps | 32.47 ps | 0.429 ps/cycle | 0 | 1 | 14.5 mW | 14.43% | 2182.85 s |
| loop, ff, 128 MHz | 88 | -0.14 MHz | 699.9 ps | 49.32 ps | 0.938 ps/cycle | 1 | 1 | 14.03 mW | 15.32% | 1977.23 s |
| bypass, tt, 125 MHz | 95 | -0.09 MHz | 700 ps | 12.44 ps | 0.351 ps/cycle | 0 | 1 | 13.65 mW |  | 2060.76 s |

The table was made before the pump-charge deck's first cycle was locked
(`loop-pump-charge-first-pulse.md`). That change moves the model's prediction, so it moves both the
agreement and the length of each whole-loop run, which ends 20 cycles after the model first holds
50 ps. `make loop` was run again on a clean clone of commit be8cc2e, beside a release run:

| Run (whole loop, extracted core) | Cycles | osc offset | start | lock | slope | count | sign | power | agreement | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| loop, tt, 125 MHz, be8cc2e | 85 | -0.27 MHz | 700 ps | 49.56 ps | 0.674 ps/cycle | 0 | 1 | 12.51 mW | 17.82% | 1058.1 s |

The run is 11 cycles shorter than the one in the table above, so it ends earlier on the same slow
tail of the filter's zero (the error overshoots to about -60 ps and returns at 0.67 ps a cycle,
`doc/lock_tt.png`). The other corners were not run again after the change.

## What the runs show

- Every run that finished locked within the 100 ps of the lock row, with sign 1, and its oscillator
  started within 1 MHz of its calibration.
- ff at 128 MHz counted one cycle wrong between two feedback edges (count 1), so the count row
  misses on the whole loop there; the two-run method of CI counts 0 at that corner. Not traced.
- ss at 128 MHz stopped at 392 ns with a time step too small at the bandgap's enable inverter
  (node xbandgap.en_b), after 878 CPU-s. The cause is not traced. The two-run method of CI runs the
  same corner.
- The model differs from the whole loop by 14 to 24%, above the 20% of the agreement row only at
  ss and 122 MHz (24.2%). CI judges that row against the settling run of the two-run method.
- The runs cost 15 to 33 CPU-minutes each with the machine loaded, which is why CI keeps the
  two-run method.
