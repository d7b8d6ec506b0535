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
