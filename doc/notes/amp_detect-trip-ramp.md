# Detect bench: the trip ramp at slow_cold

At slow_cold (ss, 1.71 V, -40 C, resistors and capacitors high) the detect bench printed nothing. Its measure crossing_fall found no rise of amp_low in its window, so trip_fall, trip_mv and the print line that carries every figure failed with it. The figures that the rows judge were there all the time and had not moved from the earlier crossings pass. The run gave buffer swing 317.4 mV, buffer current 1.43 mA and detector settling 9.61 ns, against 317, 1.43 and 9.6 then.

**Cause.** The ramp is too shallow for the trip at this crossing. When the trip ramps were halved to 0.6 us for CI time (commit f083f6e), the falling ramp stayed 0.43 to 0.37 V but ran at 0.2 mV/ns instead of 0.1, and crossing_fall's window closes where the ramp turns. At slow_cold the static trip is near 378 mV of tank amplitude, the lowest of the corners and crossings, only 8 mV above the turn. The comparator lags the ramp, so amp_low rises at 731 ns. By then the ramp has turned at 700 ns and the amplitude is 376 mV on the way back up, outside the window. In the earlier pass, with the 0.1 mV/ns ramp, the same edge came 1.4 ns before the turn. The bias, bandgap and regulator changes since that pass play no part. The bench holds a fixed vreg and neither the regulator nor the beta multiplier, and the bandgap as it was before 63ef3bc and d38091b gives the same run (vbg 1.1927 against 1.1928 V).

**Evidence.** All runs are scratch copies of the signoff run of detect at slow_cold (schematic, ngbehavior=hsa as signoff sets it), with amp_low, the amplitude, the averaged vpeak and vthresh written out.

| Run (detect, slow_cold) | Falling ramp | amp_low rises at | Amplitude then | Ramp turns at | trip_fall | trip_rise | trip_mv |
|---|---|---|---|---|---|---|---|
| Deck as it was, bandgap as it is | 0.43 to 0.37 V, 0.2 mV/ns | 731.3 ns | 376.3 mV, rising | 700 ns | no edge | 386.4 mV | none |
| Deck as it was, bandgap of the earlier pass | 0.43 to 0.37 V, 0.2 mV/ns | 731.6 ns | 376.3 mV, rising | 700 ns | no edge | 386.4 mV | none |
| Deck before f083f6e (1.6 us), bandgap as it is | 0.43 to 0.37 V, 0.1 mV/ns | 998.6 ns | 370.1 mV | 1000 ns | 370.1 mV | 385.1 mV | 377.6 mV |
| Deck now | 0.43 to 0.34 V, 0.2 mV/ns | 725.5 ns | 364.9 mV | 850 ns | 364.9 mV | 391.4 mV | 378.2 mV |

Where the ramp turned at 0.37 V, the averaged vpeak was still 1.3 mV above vthresh at the turn.

**Fix.** The ramp now turns at 0.34 V, at the same 0.2 mV/ns: 0.43 to 0.34 V from 400 to 850 ns and back to 0.43 V by 1300 ns. The windows of the two crossings and of the current averages follow the ramp. At slow_cold the falling edge now comes 125 ns (25 mV) before the turn. The top of the ramp is unchanged, and the highest rising crossing, 411.0 mV at fast_hot_low, is 19 mV below it. The run is 1.3 us in place of 1.0 us, about 30% more CPU time (`cpu-time-amp_detect.md`).

| Figure (detect, schematic, deck now) | tt | ss | ff | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|
| buffer_swing_mv (at least 300) | 399.0 | 324.1 | 441.4 | 317.4 | 356.0 | 303.5 | 443.1 |
| buffer_ma (at most 3) | 2.189 | 1.646 | 2.820 | 1.430 | 2.366 | 1.914 | 2.186 |
| detect_settle_ns (at most 100) | 7.858 | 8.615 | 7.000 | 9.606 | 6.865 | 6.993 | 8.990 |
| trip_mv | 394.0 | 386.4 | 398.5 | 378.2 | 399.9 | 399.5 | 385.9 |
| trip_falling_mv | 382.8 | 373.6 | 389.1 | 364.9 | 388.8 | 388.1 | 375.1 |
| detect_ua | 46.2 | 39.3 | 55.3 | 36.5 | 49.6 | 50.6 | 42.4 |

At tt, ss and ff the rows' figures, trip_falling_mv and trip_mv are as before within 0.05 mV. The falling edge there comes before the old turn anyway, and the rising edge comes long after it.

**Seen on the way, not changed.** At slow_cold the detector's reference follower puts its copy of vbg 31 mV low (1.162 V against 1.193 V), against 11 to 14 mV at tt, ss and ff. At -40 C the PMOS mirror diode xfollow_load takes 1.28 V of the 1.71 V rail, so the input device xfollow_in has only 56 mV from drain to source, in triode. That accounts for a few mV of the lower trip at this crossing. No row judges the trip, and the amplitude bench's margins cover the trim.
