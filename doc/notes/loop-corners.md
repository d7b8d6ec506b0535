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
tt, ss and ff at 122 and 128 MHz, and the bypass at tt, two at a time, and prints the figures of
each run. A run costs about 1100 to 1300 s of CPU here (1109 s at tt, 125 MHz, of which 1002 s is
the 100 cycles on transistors), so the eight runs cost about 2.7 CPU hours and take about
1.4 hours on two cores.

## Results

| Run (whole loop, schematic, filter with its own C2 of 0.29 pF) | Cycles | start | lock | slope | count | sign | power | agreement | CPU |
|---|---|---|---|---|---|---|---|---|---|
| loop, tt, 125 MHz | 100 | 700 ps | 22.5 ps | 0.23 ps/cycle | 0 | 1 | 12.57 mW | 41.0% | 1109 s |

The other seven runs have not been made yet.

The model differs from the whole loop by 41.0% of the response's peak excursion (recomputed with
the model's sampling fixed, 41.0%), where it differs from the settling run of the two-run method
by 10 to 15% at tt and ss. The whole loop's oscillator starts at 4.0055 GHz where the
calibration's f(vctrl) predicts 4.000 GHz, because the calibration's decks leave out the detector,
pump and CMOS dividers and read the frequency 4 to 8 ns after start-up while the amplitude is still
settling. The loop then carries a frequency error that the model does not have, and vctrl runs
87 mV above the model near its peak. The model must take the oscillator's slow settling and the
divider load before it can stand for the whole loop.
