# bank_slew, attempt 2: slow inverters on vdd18 and mirror varactors

Attempt 1 showed that the charge of a slow step must not come from vbank, and that the varactors' C-V must be made symmetric. This attempt kept the fast path on vbank and added a separate slow path.

## Change

- Fast path: the inverter on vbank (pull-up 24/0.5 um, pull-down 4/0.15 um) reaches the drive through a transmission gate (8/0.5 and 24/0.5 um) closed while preset is high. The wider devices offset the gate's resistance and the rail's charge-sharing drop in a fast step.
- Slow path: a small inverter on vdd18 (1/0.15 and 1/0.5 um) drives each drive through res_xhigh_po, w 0.35 um and l 2426, 1290, 664 and 335 um for bits 0 to 3 (18, 9.5, 4.9 and 2.5 Mohm). Bits 0 to 2 are slightly longer than binary for the resistor's own capacitance to substrate.
- Mirror varactors: cap_var_lvt w 1 l 0.35, m 44, 88, 176 and 352, gate on the drive and well on a node held at 0.4 vdd18 by 1.5 and 1.0 Mohm of res_xhigh_po and 2 pF of MIM. Their C-V mirrors the core's about half the rail.
- Nodesets in the cell on the drives and the mirror well, after the vco bench's first op at tt overflowed the kit varactor's cosh on the mirror varactors (run after_vco_tt).
- New port preset after start, every instance updated. The oscillator fixtures held preset low and the startup bench high. The fault patch bank_driver_bits_swapped was regenerated to swap both inverters of bits 0 and 1.
- New deck benches/bank_step.sp and rows bank_slew, bank_mirror, bank_sag and bank_fast. The configuration passed `signoff validate`.

## Figures

bankstep, schematic blocks with the extracted core. The tt figures are from a scratch copy of the signoff run's deck (run d3_tt). ss and ff are `signoff sim` runs bs3_ss and bs3_ff (8.0 and 7.8 s of user CPU). All three had a 1 pF well decoupling cap and no nodesets, which the later 2 pF and nodesets would change little.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| bank_slew_us | 15 to 40 | 25.24 | 28.94 | 21.64 |
| bank_mirror_mv | at most 50 | 15.4 | 17.3 | 24.0 |
| bank_skew_ns | none | 28.9 | 150.1 | 121.8 |
| bank_sag_mv | at most 100 | 15.6 | 14.1 | 17.9 |
| bank_fast_ns | at most 100 | 62.1 | 51.0 | 79.2 |

vco bench with the final cell (runs fin_vco_tt and fin_vco_ss, 290 and 297 s of user CPU), against the CI run of 84702f8 (build/signoff/pll/spec/values.csv). Every row was met.

| Row | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| band_low (GHz) | 3.7417 | 3.7417 | 3.7917 | 3.7917 |
| band_high (GHz) | 4.4509 | 4.4507 | 4.4798 | 4.4796 |
| band_overlap (%) | 102.33 | 102.22 | 96.20 | 96.07 |
| band_reach (step) | 1.0181 | 1.0176 | 0.9357 | 0.9359 |
| kvco_ratio | 1.1767 | 1.1748 | 1.1835 | 1.1840 |
| push_vreg (MHz/V) | 12.17 | 12.42 | 20.54 | 20.81 |
| push_bank (MHz/V) | 0.256 | 0.272 | 0.161 | 0.177 |
| startup_margin | 3.884 | 3.884 | 3.071 | 3.070 |

## Why it does not land

The push bench at tt (run fin_push_tt, 69 s) gave no value at its 125 C, 1.71 V point: one of its operating points fell back to gmin stepping, and an iterate there took a mirror varactor's gate 89 V from its well, past the range of cosh in the kit model (Error: -713.532 out of range for cosh, in xbank.xmirror0). ngspice recovered and printed 0.613 MHz/V, but a run with an error gives no figure. Every operating point of that deck needs gmin stepping. Three scratch copies of the run did not remove the error: the well divider at 250 k and at 100 k of res_high_po (runs pA, pD), and the nodesets moved from the drives to the slow inverters' outputs or dropped (runs pV1, pV2). The cause is the megohm nodes the slow path creates (each drive and the mirror well), not the divider's impedance.

The remaining runs (vco at ff, amplitude, push at ss and ff, startup and bankstep with the final cell) were stopped when this was found. The circuits and benches are as before.
