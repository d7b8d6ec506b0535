# start_settle_slow_cold, attempt 2: bandgap kick and bias string

As attempt 1, and also:

- bandgap: kick resistor 100 um instead of 200 um, and a second kick sense xsu_e (nfet_01v8_lvt 0.42/4 um) on ea, so that the kick ends when the core branch conducts when cold.
- vco_bias: string resistors 17.8 k, 15.7 k and 4.7 k instead of 28.3 k, 37.2 k and 9.5 k, string diode 6 um instead of 8 um, so the string drains the charge that vreg's rise couples into the taps twice as fast and the bank tap sits about 70 mV lower.
- bank_driver: pull-ups 4/0.5 um (for the bank rail at ff and 125 C, no effect here).
- vco_bias: a .nodeset on the string's inner nodes, because with the other changes the vco bench at ff met the kit varactor's cosh overflow in the first Newton steps of its operating points.

| Startup bench, schematic, ss 1.71 V -40 C | Before (base_sc) | Attempt 1 (AC_sc) | After (fin2_ssc) |
|---|---|---|---|
| high_settle_us | ends 1.0 mV outside | 1.86 | 2.26 |
| bank_bias_settle_us | ends 7.4 mV outside | 1.84 | 2.94 |
| low_settle_us | ends 50.1 mV outside | 2.08 | 2.54 |
| gate_settle_us | 3.02 | 1.98 | 1.98 |
| vbank_settle_us | 0.18 | 0.18 | 0.20 |
| vbg above 0.6 V after en (us) | 0.73 | 0.73 | 0.44 |
| vreg at 6 us (V), settled 1.333 V | 1.248 | 1.258 | 1.261 |
| settle_us | 5.9 (end of run) | no value | no value |

Runs: fin2_ssc is `signoff sim signoff/pll.toml startup --corner ss --at temp=-40` on this change (16.3 s of user CPU for the two points that signoff sim ran). The same change gives settle_us 2.08, 2.55 and 1.63 us at tt, ss and ff (runs fin2_tt, fin2_ss, fin2_ff).

Outcome: kept. Every node but vreg settles by 2.94 us, with bias_bank last. The bank tap is slower here than in attempt 1 because vreg creeps up after START and the tap follows it through the coupling caps. The row stays unmet on vreg, which ends 59.2 mV outside its band. This is the best figure.
