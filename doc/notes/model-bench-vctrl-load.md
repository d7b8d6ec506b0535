# Phase margin and the varactor load on vctrl

The model bench fits the loop filter by an AC run of loop_filter alone, and then measures what
else hangs on vctrl: the pump with its switches open and the oscillator at its operating point.
This load is 0.53 pF at tt, 0.47 pF at ss and 0.59 pF at ff, against 0.31, 0.35 and 0.27 pF for
the filter's own C2 (model bench, schematic blocks).
Most of it is the wells of the four analog varactors (cap_var_hvt, 58 fingers each), which sit on
vctrl and see the tank through their coupling capacitors.

## What failed

The plan sized C2 as C1/24 so that the margin, less the sampling lag and about 1 ns of loop delay,
stays above 55 degrees. With the load, the capacitance at vctrl is 0.84 pF at tt and C1 is only
8.4 times that. The model bench gives these worst margins against the row's 55 degrees (model
estimates over vctrl 0.5 to 1.3 V and 122 to 128 MHz):

| Corner | Bandwidth | Worst margin |
|---|---|---|
| tt | 1.82 to 2.20 MHz | 47.3 deg |
| ss | 1.54 to 1.96 MHz | 47.7 deg |
| ff | 1.91 to 2.42 MHz | 46.0 deg |

## Cause

The varactor load was not in the plan's filter budget. It cannot be removed, because the analog
pair must have its wells on vctrl, so it has to be counted as part of C2.

## Fix

The filter must be resized with the load counted. We checked candidates on the linear loop of the
model, with each corner's measured resistor and capacitor scale, pump current, loop delay, reset
pulse, varactor load and the lowest and highest Kvco of that corner, at 122 and 128 MHz. All
figures are model estimates. The first line agrees with the bench within 1 degree.

| Filter (tt values) | tt | ss | ff |
|---|---|---|---|
| as drawn (R 50 k, C1 7 pF, C2 0.29 pF) | 1.86 to 2.20 MHz, 47.9 deg | 1.55 to 1.98 MHz, 48.1 deg | 1.90 to 2.42 MHz, 46.1 deg |
| C2 removed | 2.00 to 2.40 MHz, 55.2 deg | 1.68 to 2.19 MHz, 56.8 deg | 2.02 to 2.59 MHz, 51.9 deg |
| C2 removed, C1 10 pF, R 40 k | 1.68 to 2.03 MHz, 61.4 deg | 1.40 to 1.85 MHz, 63.2 deg | 1.70 to 2.20 MHz, 58.0 deg |
| C2 removed, C1 12 pF, R 38 k | 1.60 to 1.94 MHz, 63.5 deg | 1.34 to 1.77 MHz, 65.2 deg | 1.62 to 2.12 MHz, 60.4 deg |

The third line keeps every corner inside the bandwidth window and leaves 3 degrees over the row
at ff, and the fourth leaves 5 degrees for 2 pF more of MIM than the third. The filter is not changed yet, so
the phase_margin row stays open. Without C2 the pump pulses land on 0.5 pF where they now land
on 0.8 pF, so the ripple grows by about 4 dB. The spur (-79.6 dBc at worst) would then be near
-76 dBc, far inside the row.

## Load read while the oscillator runs

The load above was read by an AC run at the static operating point, where the tank does not
swing, and at 0.9 V only. The model bench now reads the pump's share by AC and the oscillator's
share while it runs: vctrl is held by a source that steps 10 mV up in one run and down in the
other after the oscillator has started, and the charge it delivers after 30 ns (three time
constants of the varactor gates' 10.7 kohm bias) gives the capacitance, at 0.5, 0.9 and 1.3 V.
Each loop point then takes the load at its own control voltage. At tt the load with the pump is
1.13, 1.03 and 0.93 pF at 0.5, 0.9 and 1.3 V against 1.03 pF at the static point, so the margin
at 0.5 V fell (model bench, extracted core, runs build/runs/model_*_b):

| Corner | Margin, static load | Margin, running load |
|---|---|---|
| tt | 56.60 deg | 55.05 deg |
| ss | 55.85 deg | 54.63 deg |
| ff | 56.61 deg | 55.79 deg |

At ss the row failed. The cause is the pole of R with the load, so the fix lowers R and raises the
pump current by the same factor, which keeps the bandwidth and moves the pole up: the pump sources
go from 80 to 100 uA (m 16 to 20, the switches from 4 to 5 um for the same drop, the dump buffer's
output from 90 to 110 uA) and R from 42 to 34 kohm, with C1 kept at 24 pF. The margin is then 57.89,
57.86 and 58.10 deg at tt, ss and ff (runs build/runs/model_*_c), and the pump's share of the jitter
falls from 0.712 to 0.689 ps at tt.
