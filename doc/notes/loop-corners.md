# Loop: whole transistor loop at every corner

CI judges the closed loop by the two-run method. The whole transistor loop stays available outside
CI, from preset codes with vctrl preset at the lock voltage that the calibration's f(vctrl) gives,
so the settling starts from a pure phase step of 700 ps. The run ends 20 reference cycles after
the loop model first holds the phase error within 50 ps, at most 400 cycles. It prints the same
figures as the two-run method, each naming the whole transistor loop, and compares the model with
it.

One run at one corner and reference:

```
LOOP_WHOLE=1 signoff sim signoff/pll.toml loop --corner tt --at fref=125e6 --out build/signoff/pll.sim.loop
python3 -m model.loop loop --whole      # the same inside a signoff command bench
```

`make loop` runs the first line at tt, 125 MHz and draws doc/lock_tt.png from the folder it
writes. `make loop-corners` runs benches/loop_corners.sh, which runs the loop at tt, 125 MHz and at
tt, ss and ff at 122 and 128 MHz, and the bypass at tt, JOBS at a time (four by default), and
prints the figures of each run. A run costs 1200 to 1650 s of CPU with every core busy, so the
eight runs cost about 3.4 CPU-hours.

## Results

`JOBS=8 make loop-corners` ran all eight runs at once on the circuits of the CI sign-off run
(schematic, filter of 42 kohm and 12 pF with the varactor wells as C2). Each started from a pure
phase step of 700 ps with vctrl preset at the lock voltage of its calibration.

| Run (whole loop, schematic) | Cycles | start | lock | slope | count | sign | power | agreement | CPU |
|---|---|---|---|---|---|---|---|---|---|
| loop, tt, 125 MHz | 103 | 700 ps | 40.5 ps | 0.40 ps/cycle | 0 | 1 | 12.82 mW | 27.8% | 1424 s |
| loop, tt, 122 MHz | 107 | 700 | 43.9 | 0.65 | 0 | 1 | 13.25 | 27.4% | 1565 s |
| loop, tt, 128 MHz | 100 | 700 | 30.0 | 0.31 | 0 | 1 | 12.63 | 25.7% | 1467 s |
| loop, ss, 122 MHz | 112 | 700 | 36.5 | 0.33 | 0 | 1 | 12.58 | 28.0% | 1652 s |
| loop, ss, 128 MHz | 93 | 700 | 41.3 | 0.41 | 0 | 1 | 11.67 | 29.9% | 1431 s |
| loop, ff, 122 MHz | 94 | 700 | 35.1 | 0.61 | 0 | 1 | 14.67 | 27.7% | 1618 s |
| loop, ff, 128 MHz | 76 | 700 | 42.9 | 1.11 | 0 | 1 | 14.30 | 30.5% | 1206 s |
| bypass, tt, 125 MHz | 102 | 700 | 11.1 | 0.65 | 0 | 1 | 13.97 | | 1580 s |

Every lock, start, count and sign figure is met on the whole transistor loop at every corner and
reference, and the bypass run locks too. The runs stop 20 cycles after the model holds the error
within 50 ps, so the error is still moving 0.3 to 1.1 ps a cycle at the end, well inside the
100 ps of the rows.

The model misses the 20% agreement against the whole loop at every run (25.7 to 30.5%), where it
agrees within 7.3 to 19.0% with the settling run of the two-run method in CI. The whole loop's
oscillator starts 5 to 13 MHz from the frequency that the calibration's f(vctrl) predicts at the
preset vctrl (f_start_ghz against 32 fref), because the calibration's decks leave out the
detector, pump and CMOS dividers and read the frequency 4 to 8 ns after start-up while the
amplitude is still settling. The loop then carries a frequency error that the model does not
have. The model must take the oscillator's slow settling and the divider load before it can stand
for the whole loop; until then the agreement figure of CI compares it with the settling run only.

These corner runs were made on the schematic core, before the core was drawn, and have not been
repeated on the extracted core (about 3.4 CPU-hours). Only the tt run of `make loop` was repeated
there (`doc/lock_tt.png`).
