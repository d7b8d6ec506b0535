# Start-up at ss, 1.71 V and -40 C

When en rises, the bandgap and the beta multiplier start, the regulator follows vbg, and the bias string charges the varactor taps while START shorts their filters. The start_settle row wants vreg, vbank and every bias node within 1% of its settled value 3.0 us after en. At ss devices, 1.71 V and -40 C with resistors and capacitors high (the slow_cold crossing, own row start_settle_slow_cold), the low analog tap never settled and the high and bank taps ended just outside their bands. Three faults in our blocks caused this, and a fourth in the regulator is still open.

All figures are from the startup bench on the schematic blocks with the extracted core. "Before" is the tree at d15059d (runs base_sc, base_tt, base_ss, base_ff), "after" is this change (runs fin2_ssc, fin2_tt, fin2_ss, fin2_ff). Scratch figures come from copies of the same decks with more nodes written out.

## Beta multiplier start

The multiplier's output reached its final gate voltage 1.36 us after en at this corner and 0.72 us after en at tt (pgate within 50 mV of its final value, scratch copies H_hsc and H_htt). The sense device that ends the kick had its gate on ngate, beside the diode xsmall that takes the kick current. Both then run at the same gate voltage, so the kick settled where the sense current equals the pull-up's current, which holds the kick at about three times that current (48/16). The weak pull-up (0.42/15 um) gives least at -40 C, and pgate fell at under 1 V/us. This is also why a wider kick device did not help before.

The sense device now sits on cascode_gate. That node stays at 0 V until the mirrors conduct and then rises to about 1 V, where the 16 um sense device sinks far more than the pull-up. The kick now runs at full strength until the multiplier is running. pgate reaches its final value 0.44 us after en at -40 C and 0.13 us after en at tt (scratch copies R3_sc and R3_tt). The supply current in the settled state does not move (6.0551 mA at tt, before and after), so the kick is fully off in operation.

## Low tap start switch

The low analog tap sits near 0.75 V. There the regular PMOS of its start switch has 0.77 V of gate drive against a threshold near 0.92 V, and the NMOS is at threshold with body effect. The switch passed only a subthreshold current, and bias_low was 71 mV below its settled value when START fell (base_sc), to be made up through the 1.5 M filter with a time constant near 15 us. Both devices are now low-threshold (nfet_01v8_lvt 0.42/0.15 um, pfet_01v8_lvt 0.84/0.35 um). The high and bank taps sit where one regular device of their switches has full drive, so they are unchanged.

## Bandgap start

The kick pulls pg down through a 200 um poly resistor. At -40 C the higher thresholds leave less drive across it, and pg has further to go, so vbg first passed 0.6 V 0.73 us after en, against 0.51 us at tt. The resistor is now 100 um, which about doubles the kick. On its own this drove vbg to 1.65 V at this corner (scratch copy ACB2_sc), because the kick lasts until vbg passes the threshold of xsu_n. A second sense device (xsu_e, nfet_01v8_lvt 0.42/4 um) on ea ends the kick as soon as the core branch conducts when cold. It is too weak to do so when hot, where the kick must run until vbg is near its final value.

| Startup bench, schematic | Before | After |
|---|---|---|
| vbg above 0.6 V after en at ss -40 C / tt / ss / ff (us) | 0.73 / 0.51 / 0.59 / 0.42 | 0.44 / 0.31 / 0.37 / 0.25 |
| vbg peak at ss -40 C / ff (V) | 1.475 / 1.248 | 1.453 / 1.194 |

The ff overshoot of vbg is gone, and the peak at -40 C is a little lower. The ldo bench, which holds the real bandgap, gives the same vbg, rejection at 1 MHz and noise as in doc/attempts/start_settle-2.md at tt, ss and ff (vbg 1.1992, 1.1921 and 1.194 V, ldo_psrr 48.12, 50.00 and 42.99 dB). Its vreg_settle_us falls from 1.62, 2.14 and 1.14 us to 1.42, 1.92 and 1.00 us, and vreg_step_mv moves from 6.12, 5.11 and 8.14 mV to 6.31, 5.37 and 8.15 mV (runs ldo_fin2_tt, ldo_fin2_ss and ldo_fin2_ff, 49, 38 and 57 s).

## Bias string and the rise of vreg

With the multiplier starting early, the string is nearly settled when the regulator starts, and the step of vreg then lifts every tap through the varactors' coupling caps. The string had to drain that charge through 28 k and 37 k, and bias_bank became the last node at ss (3.17 us in a scratch copy, ACK_ss). The string resistors are now 17.8 k, 15.7 k and 4.7 k, with the string diode at 6 um, so they carry 22 uA of the string's 38 uA instead of 11 uA (operating point at tt), which about halves the time constant. The same change lowers the bank tap by about 70 mV for the bank rail at ff and 125 C (doc/notes/bank_driver-fast-hot-low.md). Over tt, ss, ff and both crossings the bank tap moves by -65 to -83 mV, bias_high by -19 to +6 mV and bias_low by under 2 mV (settled values, before and after runs).

With these changes the vco bench at ff stopped on the kit varactor's cosh overflow, which it met in the first Newton steps of every operating point (run vco_fin_ff, 293 s of user CPU). Each change alone, made on the tree at d15059d, reached the first operating point of that deck without the overflow (scratch), so only the path of the iterations had moved. vco_bias now holds a .nodeset on the string's inner nodes, which gives the same operating point at tt, ss, ff and ff 125 C 1.71 V (scratch operating points of the vco decks) and removes the overflow.

## Settling measures

t_vreg and the other settling measures take the last crossing of the 1% band. A node that ends outside its band left the band at that crossing, so the figure is the time it left: 2.55 us for vreg at this corner, which ended 75 mV low. The bench at d15059d replaced such a figure by the end of the run (5.9 us), which still reads as a time. It now repeats the measure over an empty window at the end of the run, so the measure fails and signoff voids the run with "the measure t_vreg found nothing" (run meas_sc, tree at d15059d with the new bench).

## Figures

| Startup bench, schematic, ss 1.71 V -40 C | Before (base_sc) | After (fin2_ssc) |
|---|---|---|
| high_settle_us | ends 1.0 mV outside | 2.26 |
| bank_bias_settle_us | ends 7.4 mV outside | 2.94 |
| low_settle_us | ends 50.1 mV outside | 2.54 |
| gate_settle_us | 3.02 | 1.98 |
| vbank_settle_us | 0.18 | 0.20 |
| vreg at 6 us (V), settled 1.333 V | 1.248 | 1.261 |
| settle_us | 5.9 (end of run) | no value, vreg ends 59 mV outside its band |

| Startup bench, schematic, settle_us | Before | After |
|---|---|---|
| tt | 2.28 | 2.08 |
| ss | 2.59 | 2.55 |
| ff | 1.90 | 1.63 |

In every run after the change the last node is bias_bank, except at ss -40 C, where vreg fails. At the fast_passives_high crossing (ff, 1.89 V, -40 C, resistors and capacitors high) settle_us moves from 2.18 to 2.51 us (`signoff sim benches/crossings.toml startup --corner fast_passives_high`, runs base_fph and fin2_fph, 9.0 and 8.6 s). A startup run takes 8 to 13 s of user CPU for one point. With the own rows in signoff/pll.toml, `signoff sim` also runs their `at` points at the corner given, so a plain run at tt, ss or ff now takes about 19 s (fin2_tt, fin2_ss, fin2_ff).

## What is still open

vreg does not settle at this corner, and that is the regulator. During START vref follows vbg and is within 3 mV of 1.193 V from 2.5 us, but vreg stays between 1.226 and 1.245 V from 2 us to the end of START, 7% low, and afterwards rises at about 5 mV/us (1.261 V at 6 us, fin2_ssc). In a scratch copy with the beta and low tap changes (AC_sc, regulator nodes written out) the integrator's tail node csi sits at 1.707 V, so its low-threshold input pair has 0.51 to 0.61 V of gate drive and carries almost nothing, and trim rises only from 0.926 to 0.940 V over the last 0.65 us of START. The fast path holds v1 at 0.785 V, where xmd_in (a regular PMOS) has 0.93 V of gate drive, and the pass gate stops at 0.594 V, which does not carry the core's load at this corner. Making xmd_in low-threshold alone made it worse (doc/attempts/start_settle_slow_cold-3.md). The row start_settle_slow_cold stays unmet (doc/attempts/start_settle_slow_cold-1.md to -3.md).
