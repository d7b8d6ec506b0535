# Loop: pump charge filed under the wrong control voltage

## What failed

The CI run of commit 693b362 gave model_agreement 21.94% at ss and 122 MHz against the row's 20%
(two-run method, loop bench, extracted core). That row was met before the pump went from 80 to
100 uA and the filter's R from 42 to 34 kohm. The other five runs gave 6.1 to 12.5%.

## Cause

The model's pump law comes from `pump_charge` in model/loop.py: one detector and pump cycle into
the filter at vctrl held through 1 Mohm, for fb 300 and 700 ps late or early, read after the
pulse of the second cycle. fb was shifted in both cycles, so the first cycle gave a pulse too,
which moved vctrl before the measured one: at ss, with vctrl held at 1.15 V and fb 700 ps late,
the measured pulse started at 1.197 V and ended at 1.239 V (scratch deck, ss, 122 MHz). Each
current was filed under the held voltage, 45 mV below where it was drawn. At ss the up source
loses current near the top of the range, so the table read 59.5 uA at 1.3 V and the model's pump
was about 10% weak between 1.05 and 1.16 V, where the settling run overshoots. Comparing the
settling run's charge per cycle with the model's law (scratch script on the CI run's settle.raw)
gave a ratio of 0.93 to 0.98 near 0.95 V and 1.06 to 1.12 between 1.1 and 1.16 V.

## Fix

fb's first edge now comes with ref's, so the first cycle is a locked one and the measured pulse
starts from the held vctrl. The three control voltages stay as they were.

| Run (scratch, on the settle.raw of the CI run of 693b362) | Before | After |
|---|---|---|
| ss, 122 MHz | 21.94% | 9.90% |
| ff, 128 MHz | 11.52% | 8.50% |
| tt, 128 MHz | 7.42% | 9.95% |

A table at seven control voltages (0.5 to 1.3 V) gave 6.8, 6.7 and 7.3% but costs three times the
pump-charge CPU, so it was not kept. `signoff sim signoff/pll.toml loop --corner ss --at
fref=122e6` with the fix gave 9.9% (loop bench, extracted core, 357 CPU-s for the whole run).
