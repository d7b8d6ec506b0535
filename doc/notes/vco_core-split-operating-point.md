# VCO core: start-up bench operating point after the split

Once the bias string, its filters and the decoupling had moved from vco_core into vco_bias, the
start-up bench stopped at its first operating point with "out of range for cosh" from the kit
varactor at tt, before any transient ran.

## Cause

The netlist is the same circuit, but the solver now orders the bias nets differently, and its
first iterations lift the varactor taps to hundreds of volts, where the kit varactor's cosh
overflows. The string's bleed resistors, which had been enough for the undivided core, do not
hold them there.

## Fix

benches/startup.sp sets .nodeset on bias_high, bias_bank, bias_low, dac_gate and iref_string near
their settled values (1.5, 1.15, 0.75, 0.65 and 1.5 V). The operating point then converges to the
same state as before (startup bench at tt, schematic core: bias_high 1.468 V, bias_bank 1.152 V,
bias_low 0.738 V, dac_gate 0.633 V, settle 2.34 us). A .nodeset only guides the first iteration,
so the settled values are still the solver's own.
