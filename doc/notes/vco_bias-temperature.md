# Tail reference: trimmed amplitude over temperature

The tail DAC of the core mirrors iref_tail, which comes from the weak-inversion beta multiplier in beta_bias through the tail diode in vco_bias. The beta multiplier's current is n·Vt·ln(4) over its resistor. The amplitude trim sets the code once, at 27 C, so the trimmed amplitude then follows whatever the tail current and the tank do with temperature.

## Bench

benches/vco_temperature.sp (bench `temperature`) finds the trim code at 27 C as vco_amplitude.sp does, holds it, and steps the temperature inside the deck with `option temp` at the corner's process, supply and passives. A `reset` returns the circuit to the corner's own temperature, so the option is set again after each one. A scratch check deck on kit devices (a high_po resistor, an nfet and an ideal resistor with tc1) confirmed that every analysis after `option temp` uses the new temperature.

At each of -40, 27 and 125 C it measures:

| Figure | Measure |
|---|---|
| amp_cold_mv, amp_room_mv, amp_hot_mv | differential peak amplitude, band 7, vctrl 0.9 V, trim code from 27 C |
| amp_temp_drift_pct | largest less smallest of the three, over the smallest |
| amp_top_margin_cold_mv ... _hot_mv | amp_top_margin of vco_amplitude.sp (top code, Q = 10, band 15, 0.5 V, less the trip) |
| startup_margin_cold ... _hot | startup_margin of vco.sp (top code, band 15, 0.5 V, over the coil's loss at Q = 10) |
| f_temp_drift_mhz | frequency at 125 C less that at -40 C, band 7, 0.9 V |

The rows amp_temperature_drift (at most 3 %), amp_top_margin_temperature (at least 0 mV) and startup_margin_temperature (at least 3) take the drift and the least of each margin. The step of each top-code run comes from the AC resonance of the start-up margin at that temperature, 1/52 of its period less 4 %. The 27 C values agree with the vco bench (startup_margin 3.9907 at tt in both vco_tt_a2 and temp_tt_a2) and within 1 mV with the amplitude bench. One corner costs 92 to 95 s of user CPU (temp_*_before and temp_*_a2), a little over 1.5 CPU-minutes.

## Cause

Before the change (runs temp_tt_before, temp_ss_before, temp_ff_before, schematic blocks with the extracted core):

| Corner | amp -40 / 27 / 125 C (mV) | Drift | Trim | VCO current at the trim, -40 / 125 C (mA) | f drift, -40 to 125 C |
|---|---|---|---|---|---|
| tt | 903.8 / 939.0 / 970.8 | 7.41 % | 9 | 2.35 / 3.58 | -49.2 MHz |
| ss | 898.8 / 935.6 / 962.0 | 7.03 % | 11 | 2.31 / 3.52 | -37.1 MHz |
| ff | 913.5 / 951.4 / 990.2 | 8.39 % | 7 | 2.44 / 3.69 | -62.7 MHz |

With a poly resistor (tc1 0.5e-3) the tail current rose 57 % from -40 to 125 C (scratch DC run of beta_bias and vco_bias with a replica of the ten fixed DAC units, tt). At one temperature the amplitude on band 7 goes as about the 0.7 power of the tail current (trim runs of temp_tt_before: 798.5, 541.4 and about 470 mV single-ended at 41, 23 and 19 units). Over temperature the amplitude at fixed current falls by about 20 %, mostly as the coil's Q goes from 12 to 10. The current therefore only needs to rise about 38 %, and the extra rise carried the amplitude up by 7 to 8 %.

## Fix

The beta multiplier's resistor is now 3.6 k of high_po in series with 5.3 k of n+ diffusion (res_generic_nd, tc1 1.42e-3), so the whole resistor rises 19 % from -40 to 125 C against 9 % for poly alone. The tail current then rises 41 to 42 % at every corner (scratch DC, tt, ss and ff). The resistor is 7 % lower than before at 27 C, so that the current at 125 C, where the start-up margin is least, stays close to its old value (+2.8 % at tt, +7 % at ss, -3 % at ff). The tail current is 8 % higher at 27 C and 14 % higher at -40 C at tt, and the trim takes about one code less. The string reference shares the mirror and follows the same curve.

The diffusion does not change the tail current's supply sensitivity. In a scratch DC run at tt (DAC replica, vdd18 from 1.71 to 1.89 V) it is 2.90, 2.38 and -1.36 %/V at -40, 27 and 125 C before and 2.83, 2.36 and -1.28 %/V after.

We looked at three other ways in scratch DC runs and left them:

- A mix of poly resistors cannot work. high_po already has the largest temperature coefficient of the kit's poly, so any share of another poly makes the current more PTAT. The kit's xhigh_po body is an expression resistor, and ngspice ignores its tc1 (its resistance moved 0.1 % from -40 to 125 C in the check deck), as cml_buffer-swing-and-current.md also found.
- A CTAT share (the Vgs of a low-threshold NMOS over a high_po resistor, summed into iref_tail by a PMOS mirror) had no headroom. The PMOS diode of the mirror needs about 1.2 V at ss, 1.71 V and -40 C, which leaves its drain below the Vgs it must copy, and the loop saturated there.
- The isolated-pwell resistor (tc1 3.5e-3) would need only a small share, but its resistance depends on its deep n-well bias by 3 %/V, which would bring vdd18 back into the tail current unless the well hangs on an internal node.

## Results

After the change (attempt 2, runs temp_tt_a2, temp_ss_a2, temp_ff_a2, schematic blocks with the extracted core):

| Corner | amp -40 / 27 / 125 C (mV) | Drift | Trim | amp_top_margin_temperature | startup_margin_temperature | f drift |
|---|---|---|---|---|---|---|
| tt | 948.6 / 953.0 / 950.4 | 0.46 % | 8 | 259.6 mV | 3.413 | -42.3 MHz |
| ss | 945.1 / 947.2 / 938.5 | 0.92 % | 9 | 244.8 mV | 3.143 | -33.6 MHz |
| ff | 956.3 / 964.8 / 967.3 | 1.16 % | 7 | 290.4 mV | 3.692 | -50.8 MHz |

The least top-code margin was at -40 C before (206.4, 177.8 and 258.7 mV at tt, ss and ff) and rose with the colder current. The least start-up margin is at 125 C at every corner, before and after (3.384, 3.071 and 3.724 before).

The frequency still drifts 34 to 51 MHz over the range. That part comes from the tank itself and was not the target of this change.

## Other benches after the change

Every bench that holds beta_bias or vco_bias and runs in minutes was run on the final circuits (`signoff sim`, schematic blocks with the extracted core, user CPU per run). Every row is met at tt, ss and ff.

| Bench | Corners | Rows and figures | User CPU |
|---|---|---|---|
| temperature | tt, ss, ff (temp_*_a2) | as above | 92.4, 95.2, 95.3 s |
| vco | tt, ss, ff (vco_*_a2) | startup_margin 3.991, 3.143, 4.728; push_vreg 10.84, 20.06, 0.112 MHz/V; kvco_ratio 1.180, 1.158, 1.177; band_reach 1.011, 0.934, 1.038 | 224.3, 222.3, 232.4 s |
| amplitude | tt, ss, ff (amp_*_a2) | amp_top_margin 295.1, 295.3, 290.3 mV (258.4 before at tt, amp_tt_before); bypass_stress 1.212, 1.283, 1.347 V | 89.1, 94.4, 83.5 s |
| push | tt, ss, ff (push_*_a2) | push_bank_fast_hot_low 0.660, 0.193, 1.804 MHz/V | 41.3, 41.5, 40.4 s |
| startup | tt, ss, ff (startup_*_a2) | start_settle 2.135, 2.517, 1.697 us (2.544 before at ss, startup_ss_before) | 16.6, 16.2, 16.3 s |
| detect | tt, ss, ff (detect_*_a2) | buffer_swing 399.0, 324.1, 441.4 mV; detect_settle 7.86, 8.61, 7.00 ns | 106.5, 106.4, 107.2 s |
| core (signoff/vco_core.toml) | tt, ss, ff (core_*_a2) | core_band_high 4.446, 4.476, 4.412 GHz | 17.2, 17.3, 17.4 s |

The crossing runs of benches/crossings.toml, held to the limits of the tt, ss and ff rows:

| Bench | slow_cold | fast_hot_low |
|---|---|---|
| vco (vco_sc_a2, vco_fhl_a2) | push_vreg 28.37 MHz/V, kvco_ratio 1.307, startup_margin 4.115, overlap 86.8 % | push_bank 1.819 MHz/V, startup_margin 3.687, overlap 114.5 % |
| startup (startup_sc_a2, startup_fhl_a2) | no value, as before (startup_sc_before) | settle_us 1.412 |

At slow_cold (and in the row start_settle_slow_cold at ss, -40 C) vreg does not settle, which is the regulator's open start at -40 C in signoff/pending. The bias taps settle there at 2.66 to 2.88 us after the change and 2.68 to 2.89 us before. The vco runs took 224.7 and 225.2 s and the startup runs 7.8 and 7.4 s.

## Not run

The model, loop, supply and bypass benches hold beta_bias and vco_bias but take 5 to 12 CPU-minutes each, so they were not run after the change. Their rows (among them supply_pushing, supply_jitter, the loop's lock rows and the model's phase margin) are therefore not confirmed on the new reference.
