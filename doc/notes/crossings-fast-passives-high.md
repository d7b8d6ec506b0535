# Oscillator benches at the fast_passives_high crossing

The vco, amplitude and core decks share one fixture, benches/vco_fixture.spice, and the startup deck builds the same bias network on its own. At fast_passives_high (ff devices, 1.89 V, -40 C, high resistors and capacitors) the vco and amplitude decks printed "out of range for cosh" from the kit varactor at every operating point. signoff counts such a line as a failed run, so the crossing had no oscillator figures. All figures below come from the extracted core with every other block from its schematic.

## Cause

The error comes from X36 of the extracted core, the high analog varactor on the vco_n side (gate analog_high_n, well on vctrl). ngspice's direct Newton iteration from the all-zero start puts bias_high at 110.36 V on its first iterate, and both analog_high gates with it through their 10.7 kohm resistors. iref_string sits at 1.97 V on the same iterate, so almost all of that voltage is across the 1.5 Mohm tap filter. The first log(cosh) term of the sky130_fd_pr__cap_var_hvt model then takes (110.36 - 0.9 - 0.126)/0.15 = 728.9, and cosh overflows above about 710. The printed arguments of 731.6 and 726.3 are the same gate against vctrl at 0.5 and 1.3 V. This was read from a scratch copy of the failing run.sp with gmin stepping, source stepping and the transient op turned off (`optran 1 0 0 0 0 0`), which prints the iterate at which the model failed.

The circuit itself is sound there. Every bias net has a DC path: bias_high through its filter to iref_string, iref_string through the string and its 250 kohm bleed. The direct iteration fails at every corner of this fixture, and ngspice finds the operating point by gmin stepping, at fast_passives_high as well. What differs between corners is only where the iterates land. At tt, ss and ff none of them overflows. The same scratch deck at ff, -40 C and 1.89 V with nominal passives (not one of our corners) puts bias_high at -107 V and overflows too, so without the fix below the error can come back at other cold ff points.

## Fix

The fixture now sets .nodeset on bias_high, bias_bank, bias_low, dac_gate and iref_string (1.5, 1.15, 0.75, 0.65 and 1.5 V), with the same nets and values as benches/startup.sp. A .nodeset only steers the first iterations. In scratch operating points of the vco fixture, every node voltage printed (the three taps, dac_gate, iref_string, iref_tail, the tank, the tail, the coil current, vbg and the detector outputs) was the same to all ten digits with and without it, at tt, ss, ff and the four crossings.

The startup deck already carried these nodesets, and it runs to the end at this crossing without a change.

## Results at fast_passives_high

benches/crossings.toml holds no rows, so each figure is set against its row in signoff/pll.toml by hand. Every figure meets its row.

| Figure (row) | Before the fix | After the fix (run) |
|---|---|---|
| f_low_ghz (at most 3.90) | 3.6045, run rejected | 3.6045 (vco_fph_after) |
| f_high_ghz (at least 4.10) | 4.3469, run rejected | 4.3469 (vco_fph_after) |
| overlap_pct (at least 25) | 106.25, run rejected | 106.25 (vco_fph_after) |
| band_reach_step (at least 0.8) | 1.0231, run rejected | 1.0231 (vco_fph_after) |
| kvco_ratio (at most 1.4) | 1.0957, run rejected | 1.0957 (vco_fph_after) |
| push_vreg_mhz_v (at most 30) | 3.72, run rejected | 3.72 (vco_fph_after) |
| push_bank_mhz_v (at most 3) | 0.96, run rejected | 0.96 (vco_fph_after) |
| startup_margin (at least 3) | 3.56, run rejected | 3.56 (vco_fph_after) |
| amp_top_margin_mv (at least 0) | 90.5, scratch run | 90.5 (amplitude_fph_after) |
| amp_top_margin_bypass_mv (at least 0) | 84.6, scratch run | 84.6 (amplitude_fph_after) |
| bypass_stress_v (at most 1.98) | 1.349, scratch run | 1.349 (amplitude_fph_after) |
| settle_us (at most 3.0) | 2.18, same deck | 2.18 (startup_fph) |

- vco_fph_before ran to the end after gmin stepping at each operating point, but signoff rejected it for its 62 error lines. Its figures are those of its run.log, and every one equals the run after the fix.
- The amplitude deck was not run through signoff before the fix. Its "before" column is ngspice on the composed run.sp of amplitude_fph_after with the .nodeset line removed (build/scratch/amplitude_fph_before), which printed 14 cosh errors and the same figures.
- startup_fph is the startup deck as it stands. It has carried these nodesets since the core was split from its bias, and this change does not touch it. Its settling was vreg 2.18 us, vbank 0.12 us and the latest bias node 1.97 us (bias_low).
- At this crossing the lock band is 6 and trim_table is 16, against 9 and 9 at tt. The beta multiplier's current is lower when cold, so the top code gives 4.09 mA against 5.84 mA at tt, and the trim needs a higher code for the same swing. The core draws 2.76 mA at the lock band.

## Check at tt

The vco and amplitude benches were run at tt through signoff/pll.toml before and after the change (vco_tt_before, vco_tt_after, amplitude_tt_before, amplitude_tt_after). Every figure that the benches print was the same to the last printed digit:

| Figure | tt before | tt after |
|---|---|---|
| f_low_ghz | 3.7408 | 3.7408 |
| f_high_ghz | 4.4511 | 4.4511 |
| overlap_pct | 100.70 | 100.70 |
| band_reach_step | 1.0097 | 1.0097 |
| kvco_ratio | 1.1835 | 1.1835 |
| push_vreg_mhz_v | 21.31 | 21.31 |
| push_bank_mhz_v | 0.512 | 0.512 |
| startup_margin | 3.920 | 3.920 |
| amp_top_margin_mv | 262.72 | 262.72 |
| amp_top_margin_bypass_mv | 278.91 | 278.91 |
| bypass_stress_v | 1.2153 | 1.2153 |

The core bench of signoff/vco_core.toml uses the same fixture. At tt it gave f_high_ghz 4.4511 GHz, amp_high_mv 573.47 and trim_code 9 both with the change (core_tt_after, through signoff) and without it (ngspice on that run's deck less the .nodeset line, build/scratch/core_tt_before). The vco and amplitude benches were not rerun at ss and ff. Their operating points were checked in the scratch decks above and did not move.

## CPU

User CPU of each run, two at a time on the shared machine:

| Run | Bench, corner | CPU |
|---|---|---|
| vco_fph_before | vco, fast_passives_high | 268 s |
| vco_fph_after | vco, fast_passives_high | 307 s |
| amplitude_fph_after | amplitude, fast_passives_high | 114 s |
| build/scratch/amplitude_fph_before | amplitude, fast_passives_high, ngspice alone | 105 s |
| startup_fph | startup, fast_passives_high | 11 s |
| vco_tt_before, vco_tt_after | vco, tt | 287 s, 277 s |
| amplitude_tt_before, amplitude_tt_after | amplitude, tt | 129 s, 122 s |
| core_tt_after | core, tt | 22 s |
| build/scratch/core_tt_before | core, tt, ngspice alone | 20 s |

The scratch operating points of the cause and the check took under a second each.

## Rows for the crossings table

These rows replace those of the same figures in doc/notes/crossings.md. Only the fast_passives_high column is new, and it comes from the extracted core, while the other columns are the earlier schematic runs. The vco deck now prints startup_margin in place of startup_gm_ms.

| Figure (row) | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.716 | 3.635 | 3.877 | 3.604 |
| f_high_ghz (at least 4.10) | 4.484 | 4.468 | 4.689 | 4.347 |
| overlap_pct (at least 25) | 90.6 | 111.7 | 97.1 | 106.2 |
| band_reach_step (at least 0.8) | 0.910 | 1.040 | 0.937 | 1.023 |
| kvco_ratio (at most 1.4) | 1.18 | 1.09 | 1.24 | 1.10 |
| push_vreg_mhz_v (at most 30) | 2.6 | 4.4 | 10.1 | 3.7 |
| push_bank_mhz_v (at most 3) | 0.78 | **6.48** | 0.30 | 0.96 |
| startup_gm_ms (at least 19) | 22.7 | 24.6 | 22.7 | not printed |
| startup_margin (at least 3) | | | | 3.56 |
| amp_top_margin_mv (at least 0) | 40.7 | 307 | 400 | 90.5 |
| amp_top_margin_bypass_mv (at least 0) | 27.8 | 333 | 433 | 84.6 |
| bypass_stress_v (at most 1.98) | 1.16 | 1.19 | 1.29 | 1.35 |
| startup settle_us (at most 3.0) | **low tap never settles** | **5.47 (vbank)** | 2.25 | 2.18 |

The fast_passives_high item under "What failed and what was done" then reads: the vco and amplitude decks stopped on the kit varactor's cosh overflow at the first Newton iterate of each operating point, and the fixture's .nodeset on the bias taps mends it (doc/notes/crossings-fast-passives-high.md). The startup deck has run there since its own nodesets were added.
