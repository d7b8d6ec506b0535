# VCO core: start-up margin on the extracted core

On the extracted core the start-up margin at ss came to 2.93 against the row's 3 (vco bench, ss,
top trim code, band 15, 0.5 V): the pair gave 9.47 mS of negative conductance against 2.17 mS of
coil loss at Q = 10 and 1.04 mS of everything else on the tank.

## Cause

The extraction adds the wiring's loss and capacitance, so the tank resonates lower and loses more
than the schematic's. The pair's gm was sized for 19 mS a device on the schematic.

## Attempts

Each figure is from the vco bench at ss on the extracted core. The tail current runs were made
with the DAC mirror widths scaled in a copy of the extracted netlist, before the layout was redrawn.

| Change | startup_margin | push_vreg (MHz/V) |
|---|---|---|
| none (pair 72 um, Iu about 120 uA) | 2.93 | 27.0 |
| pair 88 um | 3.30 | 34.9 |
| Iu x 1.1 | 3.04 | 26.6 |
| Iu x 1.2 | 3.12 | 27.0 |

A wider pair raises the pushing from vreg faster than the margin, and push_vreg is limited to
30 MHz/V. More tail current raises gm with the square root of the current and leaves the
pushing where it was.

## Fix

The tail DAC's unit is 1.2 times wider (Iu about 145 uA, top code about 5.9 mA at tt), with the
pair at 72 um. The trim search lands about two codes lower, so the operating current is set by
the amplitude as before. The regulator's bench still loads it with 5 mA, less than the top code
with the divider draws during the first trim steps.
