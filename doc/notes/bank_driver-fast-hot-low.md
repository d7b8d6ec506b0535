# Bank rail at ff, 1.71 V and 125 C

The bank rail vbank is vdd18 through 200 k of poly onto 20 pF, with a PMOS switch that holds it at the rail while START is high (doc/notes/bank_driver-start-switch.md). Each band bit is one inverter on vbank, and a bit that is off drives the wells of its varactors to vbank. At ff devices, 1.71 V and 125 C with resistors and capacitors low (the fast_hot_low crossing, own rows start_settle_fast_hot_low and push_bank_fast_hot_low), the rail settled in 5.56 us against 3.0 and pushed the frequency by 3.97 MHz/V against 3. The two misses have different causes, and neither is the size of the start switch or the filter.

All figures are from the schematic blocks with the extracted core. "Before" is the tree at d15059d, "after" is this change.

## Settling: leakage of the driver pull-ups

With a band input high, the bit's pull-up has its gate 60 mV above its source. At this corner a pull-up of 2/0.15 um still leaks 105 nA there (operating point of the startup deck), and the three bits that are on in the startup bench draw 0.32 uA through the filter. vbank settles 58.5 mV below the rail. While START is high the switch holds vbank at the rail. When it opens, vbank falls with the filter's time constant and enters its 1% band only 5.56 us after en.

The pull-ups are now 4/0.5 um. At the same bias one leaks 1.9 pA, and the drop across the filter is gone (vbank settles at 1.7099 V). The cost is drive: at ss, -40 C and 1.71 V the on-current at half swing falls from 203 to 113 uA, so the largest bit's well node, with 2.1 pF of decoupling, switches in about 32 ns instead of 18 ns (C times swing over current, not simulated). The band search waits far longer than that before each count.

## Pushing: the bank tap

With the leakage gone, push_bank at this corner only fell from 3.97 to 3.82 MHz/V (vco bench, run vco_k_fhl with the pull-ups changed alone). The lock band here is 7, so bit 3, the largest, is off. Its wells sit at vbank (1.71 V) and its gates at the bank tap (1.111 V), 0.60 V apart, which at ff and 125 C is still inside the varactors' transition. A 50 mV step of the rail then moves their capacitance.

The bank tap is now lower. A scratch deck of the lock band alone at 0.9 V with the same 50 mV step (copy of the vco run at this corner) gave:

| Bank tap at ff 125 C 1.71 V (V) | push_bank (MHz/V) | Frequency at 0.9 V (GHz) |
|---|---|---|
| 1.111 (as before) | 3.71 | 3.9907 |
| 1.045 | 2.04 | 3.9918 |
| 0.993 | 1.24 | 3.9927 |
| 1.046 (this change) | 1.99 | 3.9914 |

The first three rows move the tap with the string as it was. This change also lowers the string's resistance for the start-up of the taps (doc/notes/startup-slow-cold.md), and the bank tap is now 1.046 V here and 1.079 V at tt. The lock band's frequency moves by under 1 MHz.

## Figures

| Bench, schematic blocks, extracted core | Before | After |
|---|---|---|
| startup settle_us, ff 125 C 1.71 V (at most 3.0) | 5.558 (vbank) | 1.902 (bias_bank) |
| startup vbank_settle_us, ff 125 C 1.71 V | 5.558 | 0.118 |
| startup vbank_final_v, ff 125 C 1.71 V | 1.6515 | 1.7099 |
| vco push_bank_mhz_v, ff 125 C 1.71 V (at most 3) | 3.965 | 2.007 |

Runs: startup bench base_fhl and fin2_fhl, `signoff sim signoff/pll.toml startup --corner ff --at temp=125 --at vdd=1.71` (10.0 and 9.9 s of user CPU), and vco bench vco_base_fhl and vco_fin2_fhl with the same corner (277 and 248 s). The crossing runs of doc/notes/crossings.md gave 6.48 MHz/V on the schematic core.

Every row of the vco bench stays met. The "after" runs are vco_fin2_tt, vco_fin2_ss, vco_fin2_ff and vco_fin2_fhl, each one point with `--at` set to the corner's own temperature and supply (248 to 276 s each).

| vco bench | tt before | tt after | ss after | ff after | ff 125 C 1.71 V before | ff 125 C 1.71 V after |
|---|---|---|---|---|---|---|
| f_low_ghz (at most 3.9) | 3.7408 | 3.7416 | 3.7920 | 3.7014 | 3.6574 | 3.6580 |
| f_high_ghz (at least 4.1) | 4.4511 | 4.4518 | 4.4805 | 4.4153 | 4.3581 | 4.3583 |
| overlap_pct (at least 25) | 100.70 | 102.42 | 96.27 | 108.38 | 115.30 | 113.32 |
| band_reach_step (at least 0.8) | 1.0097 | 1.0182 | 0.9345 | 1.0464 | 1.0711 | 1.0732 |
| kvco_ratio (at most 1.4) | 1.1835 | 1.1842 | 1.1842 | 1.1648 | 1.1083 | 1.1254 |
| push_vreg_mhz_v (at most 30) | 21.31 | 21.60 | 27.74 | 4.444 | 10.67 | 11.01 |
| push_bank_mhz_v (at most 3) | 0.512 | 0.240 | 0.145 | 0.400 | 3.965 | 2.007 |
| startup_margin (at least 3) | 3.920 | 3.883 | 3.070 | 4.616 | 3.745 | 3.717 |

For ss and ff before the change we did not run the vco bench again. The CI run of 6881460, on the same circuits as d15059d, gives the worst of tt, ss and ff as 3.791 GHz, 4.414 GHz, 95.48%, 0.9417, 1.196, 27.49 MHz/V, 0.799 MHz/V and 3.121 (doc/datasheet.md as committed in d7c1746). The margins that shrink are startup_margin at ss, from 3.121 to 3.070, and push_vreg at ss, from 27.49 to 27.74 MHz/V. The amplitude bench after the change gives amp_top_margin 259.9 and 258.4 mV, amp_top_margin_bypass 275.3 and 286.3 mV and bypass_stress 1.265 and 1.348 V at ss and ff (runs amp_fin_ss before the .nodeset in vco_bias and amp_fin2_ff, 112 and 104 s), against 261.8 to 270 mV, 278.9 to 289.9 mV and 1.215 to 1.348 V over tt, ss and ff in the CI run. The supply, loop and model benches were not run.
