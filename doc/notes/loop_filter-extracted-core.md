# Loop filter: re-centred on the extracted core

The extracted core has a lower oscillator gain than the schematic (about 90 to 115 MHz/V in the
lock bands against 120 to 170) and adds its vctrl wiring and well capacitance to the varactors'
load, so C2 (the pump and varactor load that the model bench fits) rose from about 0.5 to 1 pF.
With the schematic's filter (R 42 kohm, C1 12 pF) the phase margin fell below 55 degrees.

## Attempts

Each row is from the model bench (phase margin, bandwidth) and the loop bench's settling run at
ss and 122 MHz (lock error), all on the extracted core. The first row was run before the tail
DAC was widened, with an 88 um cross pair (doc/notes/vco_core-startup-margin.md).

| R (kohm) | C1 (pF) | margin ss (deg) | margin ff (deg) | bandwidth ss, least (MHz) | lock ss 122 MHz (ps) |
|---|---|---|---|---|---|
| 42 | 18 | 55.7 | 55.2 | 1.216 | |
| 44 | 30 | 54.7 | 56.1 | 1.327 | |
| 42 | 30 | 56.4 | 57.6 | 1.283 | 101.4 |
| 42 | 24 | 55.8 | 56.6 | 1.277 | 82.7 |
| 42 | 18 | | | | 62.9 |

A larger C1 raises the margin only a little, because C2 sets the upper pole, and it slows the
last part of the settling: after the fast transient the error decays with the time constant
R·C1 (about 1.4 us at ss with 24 pF, 170 reference cycles), so the lock error at the end of the
250-cycle settling run grows with C1. A larger R raises the bandwidth but brings the pole down with
it. The margin is least at ss, 128 MHz and 0.5 V, where the bandwidth is highest.

## Choice

R stays at 42 kohm and C1 is 24 pF. Both rows then hold with little margin: phase margin 55.8
degrees at ss against 55, and lock error 82.7 ps at ss and 122 MHz against 100. A wider margin
needs less spread of the oscillator gain over the bands and the control range, or less
capacitance on vctrl.
