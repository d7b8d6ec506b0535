# push_vreg at slow_cold, attempt 1: low-threshold trim switches

Change:

- vco_core: the five tail trim switches (xtail_switch0 to xtail_switch4) are nfet_01v8_lvt instead of nfet_01v8, with the same width, length and fingers. At ss, -40 C and 1.71 V a regular switch with its gate at 1.71 V and its source near 0.6 V ran close to threshold, and its channel followed the tail node, which follows vreg (doc/notes/vco_core-trim-switches.md).
- The layout was drawn again with `make layout` and extracted with `make extract`. The extracted netlist differs from the one before only in the model of those five devices, and its wiring capacitance is the same 3037.6 fF.

The cause was found in scratch copies of the push bench's deck at slow_cold on the extracted core, with the lock band and trim code fixed (doc/notes/vco_core-trim-switches.md, 26 scratch decks of 7 to 11 s each, 212 s of user CPU in all). A regular switch of twice the width gave 52.8 MHz/V there and a low-threshold one of twice the width 24.5 MHz/V. Neither was taken into the layout.

## vco bench, extracted core

"Before" at tt, ss and ff is the CI run of be8cc2e (doc/datasheet.md as committed in 1a082b8), on the same circuits as this tree before the change. "Before" at slow_cold is the crossings pass of doc/notes/crossings.md, on the same circuits. "After" is `signoff sim signoff/pll.toml vco --corner tt --at temp=27 --at vdd=1.8` (run vco_lvt_tt), `--corner ss` (vco_lvt_ss), `--corner ff --at temp=-40 --at vdd=1.89` (vco_lvt_ff) and `signoff sim benches/crossings.toml vco --corner slow_cold` (vco_lvt_slow_cold).

| Figure (row) | tt before | tt after | ss before | ss after | ff before | ff after | slow_cold before | slow_cold after |
|---|---|---|---|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.7415 | 3.7417 | 3.7919 | 3.7917 | 3.7014 | 3.7017 | 3.817 | 3.8169 |
| f_high_ghz (at least 4.10) | 4.4517 | 4.4509 | 4.4805 | 4.4798 | 4.4153 | 4.4149 | 4.533 | 4.5297 |
| overlap_pct (at least 25) | 102.41 | 102.33 | 96.27 | 96.20 | 108.35 | 108.34 | 90.57 | 90.39 |
| band_reach_step (at least 0.8) | 1.0184 | 1.0181 | 0.9346 | 0.9357 | 1.0465 | 1.0462 | 0.9381 | 0.9393 |
| kvco_ratio (at most 1.4) | 1.1842 | 1.1767 | 1.1835 | 1.1835 | 1.1642 | 1.1618 | 1.267 | 1.2465 |
| push_vreg_mhz_v (at most 30) | 21.58 | 12.17 | 27.72 | 20.54 | 4.412 | 0.080 | 55.32 | 28.78 |
| push_bank_mhz_v (at most 3) | 0.2561 | 0.2561 | 0.1447 | 0.1607 | 0.3677 | 0.3996 | 0.16 | 0.1759 |
| startup_margin (at least 3) | 3.8827 | 3.8844 | 3.0697 | 3.0710 | 4.6162 | 4.6168 | 3.843 | 3.8451 |

Every row is met at tt, ss and ff, and every slow_cold figure meets the row of the same name. The lock band and trim code are unchanged at every corner (9 and 9, 10 and 10, 8 and 8, 11 and 12). tail_bottom_ma, the current with every switch open, is the same to four digits at tt, ss and ff (1.4667, 1.6539 and 1.3814 mA), so the open low-threshold switches leak nothing that counts.

## Other benches that hold the core

| Figure (row), extracted core | Before | After | Run after |
|---|---|---|---|
| start_settle at tt / ss / ff (at most 3.0 us) | 2.1805 / 2.5493 / 1.8268 | 2.1804 / 2.5493 / 1.8263 | startup_lvt_tt, startup_lvt_ss, startup_lvt_ff |
| start_settle_fast_hot_low, ff 125 C 1.71 V (at most 3.0 us) | 1.3087 | 1.3103 | startup_lvt_ff |
| start_settle_slow_cold, ss -40 C (at most 3.0 us) | no value | no value | startup_lvt_ss |
| push_bank_fast_hot_low, ff 125 C 1.71 V (at most 3 MHz/V) | 1.9756 | 1.9910 | push_lvt_fhl |
| amp_top_margin at tt / ss / ff (at least 0 mV) | 257.0 / 259.9 / 258.4 | 258.4 / 261.2 / 258.8 | amp_lvt_tt, amp_lvt_ss, amp_lvt_ff |
| amp_top_margin_bypass at tt / ss / ff (at least 0 mV) | 271.9 / 275.2 / 286.3 | 285.2 / 283.5 / 299.0 | amp_lvt_tt, amp_lvt_ss, amp_lvt_ff |
| bypass_stress at tt / ss / ff (at most 1.98 V) | 1.2153 / 1.2653 / 1.3478 | 1.2141 / 1.2724 / 1.3472 | amp_lvt_tt, amp_lvt_ss, amp_lvt_ff |
| core_band_high at tt / ss / ff (at least 4.10 GHz) | 4.4517 / 4.4805 / 4.4153 | 4.4509 / 4.4798 / 4.4149 | core_signoff_lvt |

"Before" is the CI run of be8cc2e. The startup bench was also run at the two crossings on the tree before and after the change (`signoff sim benches/crossings.toml startup --corner ...`, runs startup_base_slow_cold, startup_lvt_slow_cold, startup_base_fast_hot_low and startup_lvt_fast_hot_low). At fast_hot_low settle_us moves from 1.3087 to 1.3103 us, with bias_bank the last node in both. At slow_cold both runs end with the same measures finding nothing (vreg and the high, bank and low taps outside their bands), and every settling time and voltage that the deck prints agrees within 1 ns and 0.1 mV (gate_settle_us 2.875 and 2.876 us). The supply current rises from 4.340 to 4.347 mA there and from 8.800 to 8.817 mA at fast_hot_low, because the closed switches drop less and the DAC has more headroom.

`signoff run signoff/vco_core.toml` (run core_signoff_lvt) passes LVS, extraction and the layout fault, and its DRC holds only the 660 licon.16 marks of the lvt varactor generator that signoff/pending lists. tests/test_layout_drc.py passes on the new layout.

The supply, loop, model and bypass benches hold the core too, and they were not run.

| Run | User CPU (s) |
|---|---|
| vco_lvt_tt, vco_lvt_ss, vco_lvt_ff, vco_lvt_slow_cold | 233.1, 236.5, 234.4, 230.4 |
| amp_lvt_tt, amp_lvt_ss, amp_lvt_ff | 92.9, 100.0, 86.1 |
| startup_lvt_tt, startup_lvt_ss, startup_lvt_ff (three points each) | 18.8, 18.0, 20.4 |
| startup_lvt_slow_cold, startup_lvt_fast_hot_low | 7.9, 7.6 |
| startup_base_slow_cold, startup_base_fast_hot_low | 9.4, 8.1 |
| push_lvt_fhl | 45.0 |
| core_signoff_lvt (whole signoff run) | 60.5 |

Outcome: kept. push_vreg at slow_cold falls from 55.32 to 28.78 MHz/V, 1.2 MHz/V inside the row's limit, and the worst push_vreg at tt, ss and ff falls from 27.72 to 20.54 MHz/V at ss.
