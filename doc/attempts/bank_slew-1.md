# bank_slew, attempt 1: a resistor per bit from the vbank inverters

Each drive was given a resistor of res_xhigh_po between its inverter on vbank and the drive, shorted by a transmission gate while preset is high. The lengths were scaled to the binary load (varactors, the decoupling MIM in vco_bias and wiring), and bits 0 to 2 were trimmed a little longer than binary for the resistor's own capacitance to substrate. No MIM was added at the drives.

Everything below is from scratch copies of the new bankstep deck at tt (build/scratch, the signoff run's deck and cells with the driver swapped), schematic blocks with the extracted core.

## Figures

| Driver | bank_slew_us | bank_mirror_mv | bank_skew_ns | bank_sag_mv | bank_fast_ns |
|---|---|---|---|---|---|
| Before (one inverter a bit, no slow mode) | 0.013 | 1655 | 22.6 | 281 | 124.7 |
| Resistors from the vbank inverters (run v2_tt) | 25.3 | 89.3 | 1121 | 68.6 | 78.5 |

The driver before has no slow mode, so its slow-step figures are those of a fast step. Its 281 mV is the reservoir's charge sharing with the load of bit 3, and its 124.7 ns is the second fast step, where bit 3 rises from a rail already pulled down by the first.

## Why it fails

bank_mirror misses 50 mV by almost a factor of two. The load of drive3, read from the slope of the slow waveform, is 4.2 pF below 0.6 V and 3.3 pF above 1.1 V, so a rising bit leaves slowly and a falling bit quickly. The reservoir's sag adds an error of the other sign, because the rising drives follow vbank only through their own time constant.

Three more scratch variants separate the two causes:

| Variant (tt) | bank_mirror_mv | bank_sag_mv |
|---|---|---|
| Filter resistor replaced by 1 ohm, so no sag (run stiff_tt) | 134 | 0.8 |
| A second binary MIM set at the drives (2.1 pF on bit 3) and shorter resistors (run mim_tt) | 32 | 115 |
| Mirror varactors on the drives, their wells at an ideal 0.72 V (run comp72_tt) | 74 | 71 |

Without the sag the C-V alone gives 134 mV. Doubling the linear capacitance brings the mirror within its row but takes the sag past its own, because the sag grows with the charge of a step. With the C-V made symmetric, the sag alone still leaves 74 mV. The charge of a slow step must therefore not come from vbank, which is attempt 2.
