# start_settle_slow_cold, attempt 3: low-threshold gate driver in the regulator

vreg stays 7% low through START at ss, 1.71 V and -40 C. The regulator's fast path holds v1 at 0.785 V, where the gate driver's input device xmd_in (regular PMOS, 16/0.15 um) has only 0.93 V of gate drive, and the pass gate stops at 0.594 V. In a scratch copy of attempt 1 we made xmd_in a pfet_01v8_lvt of 16/0.35 um. The regulator is not our block, so this was a scratch check only.

| Startup bench, schematic, ss 1.71 V -40 C | Attempt 1 (AC_sc) | xmd_in low-threshold (scratch copy ACL_sc) |
|---|---|---|
| high_settle_us | 1.86 | 2.97 |
| bank_bias_settle_us | 1.84 | ends 2.8 mV outside |
| low_settle_us | 2.08 | ends 14.3 mV outside |
| gate_settle_us | 1.98 | 2.17 |
| vreg at the end of the run | 61.8 mV outside its band | 69.4 mV outside its band |

Outcome: worse, not kept. vreg overshoots to 1.58 V at 1.2 us and falls to 0.75 V at 2.5 us, which drags every tap through the coupling caps. The cause is left in place: in attempt 1 the integrator's tail node csi sits at 1.707 V during START, its input pair has almost no gate drive, and trim rises by only 14 mV over the last 0.65 us of START (AC_sc, regulator nodes written out). The regulator needs headroom for that pair at -40 C and 1.71 V. The best figure stays that of attempt 2.
