# start_settle_slow_cold, attempt 1: multiplier kick and low tap switch

At ss, 1.71 V and -40 C the low analog tap never entered its band, and the high and bank taps ended just outside theirs. We moved the beta multiplier's sense device from ngate to cascode_gate, so that the kick is no longer held at three times the pull-up's current, and made the low tap's start switch low-threshold (nfet_01v8_lvt 0.42/0.15 um, pfet_01v8_lvt 0.84/0.35 um). The causes are in doc/notes/startup-slow-cold.md.

| Startup bench, schematic, ss 1.71 V -40 C | Before (base_sc) | After (scratch copy AC_sc) |
|---|---|---|
| high_settle_us | ends 1.0 mV outside | 1.86 |
| bank_bias_settle_us | ends 7.4 mV outside | 1.84 |
| low_settle_us | ends 50.1 mV outside | 2.08 |
| gate_settle_us | 3.02 | 1.98 |
| vbank_settle_us | 0.18 | 0.18 |
| vreg at the end of the run | 75.4 mV outside its band | 61.8 mV outside its band |

Runs: base_sc is `signoff sim benches/crossings.toml startup --corner slow_cold` on the tree at d15059d. AC_sc is a copy of its deck with the two changes in the cells and more nodes written out, run with the same start-up file.

Outcome: every bias node settles by 2.08 us, but vreg stays 7% low through START and the row has no value. The same change made bias_bank the last node at ss and 125 C (3.17 us in a scratch copy), which attempt 2 mends.
