# ldo_psrr_fast_hot_low, attempt 1: replica on the pass's bias, quiet cascode bias

At fast_hot_low (ff, 1.71 V, 125 C, passives low) the ldo bench gave 34.3 dB at 1 MHz. Scratch AC runs of the ldo deck with vreg held by 1 F (schematic) showed that the replica overcancelled the pass's Early current there by 2.0 mS. The replica sat 78 mV above vreg, only 5 mV above its vdsat at 125 C, where its gds/gm was 2.1 times the pass's. It was also a single 12 um finger in another model width bin than the pass's 5 um fingers. The bias mirror xmb_cas was in triode at tt and at 125 C and put 25 % of the supply ripple on ncas at 125 C. The cause and the figures are in `doc/notes/ldo-fast-hot-low.md`.

We changed circuits/ldo.spice as follows.

| Device | Before | After | Reason |
|---|---|---|---|
| xmd_rep | pfet_01v8 12/0.18 | pfet_01v8 10/0.18, nf=2 | same finger width and model bin as the pass |
| xmd_rcas | pfet_01v8 10.5/0.5 | pfet_01v8_lvt 42/1 | rep near vreg with headroom, gain of the cascode |
| xmd_rb | pfet_01v8 1.75/0.5 | pfet_01v8_lvt 6.5/1 | near the cascode's density, rep 14 to 23 mV above vreg |
| xmb_diode, xmb_cas | pfet_01v8_lvt 2/8 | pfet_01v8_lvt 8/8 | lower overdrive, so xmb_cas leaves triode and ncas is quieter |
| xmd_bleed | pfet_01v8_lvt 0.42/4 | pfet_01v8_lvt 1.68/4 | same bleed current from the wider mirror |
| xmd_cas | pfet_01v8_lvt 8/0.35 | pfet_01v8_lvt 16/1 | less driver ripple current into n3 |

## Runs

All on the schematic. Before: build/runs/base_tt, base_ss and base_ff (`signoff sim signoff/pll.toml ldo`, the ss run includes the rows at -40 C), base_fhl (`signoff sim benches/crossings.toml ldo --corner fast_hot_low`) and base_start_tt, base_start_ss, base_start_ff and base_start_fhl (startup bench, the last with `--corner ff --at temp=125 --at vdd=1.71`). After: the same runs as build/runs/a1_*, and the ldo and startup benches at the other three crossings (a1_xldo_*, a1_xstart_*).

| Row or figure | tt | ss | ff | ss, -40 C | fast_hot_low |
|---|---|---|---|---|---|
| ldo_psrr, ldo_psrr_fb (at least 30, 42 dB) before | 48.90 | 49.20 | 60.01 | 44.19 | 34.34 |
| after | 46.11 | 47.29 | 44.88 | 44.49 | 45.78 |
| ldo_dropout (at most 0.20 V) before | 0.0472 | 0.0809 | 0.1108 | 0.1905 | 0.1111 |
| after | 0.0500 | 0.0841 | 0.1121 | 0.1912 | 0.1241 |
| start_settle (at most 3.0 us) before | 2.181 | 2.549 | 1.827 | no value | 1.309 |
| after | 2.160 | 2.544 | 1.713 | no value | 1.409 |

Every ldo row and every start_settle row is met at tt, ss and ff after the change. Row start_settle_slow_cold gives no value before and after, and the ldo bench at ss and -40 C still prints no settling time.

| CPU time after the change (user s) | |
|---|---|
| ldo bench at tt, ss, ff | 73.7, 64.1, 78.3 |
| ldo bench at slow_cold, fast_hot_low, slow_passives_low, fast_passives_high | 40.1, 22.6, 24.1, 40.2 |
| startup bench at tt, ss, ff, ff with 125 C and 1.71 V | 16.9, 17.0, 17.3, 7.8 |
| startup bench at slow_cold, fast_hot_low, slow_passives_low, fast_passives_high | 7.7, 7.4, 7.3, 8.1 |

The model, loop, supply and bypass benches also hold the regulator and were not run (5 to 14 CPU-minutes each).

## Variants dropped

All from scratch AC runs of the ldo deck at 1.69 V in, vreg 1.40 V and 5 mA unless stated, schematic.

- xmd_rb width alone, on the old replica. 1.25 um gave 47.7 dB at fast_hot_low but 40.7 dB at ss and 42.6 dB at tt. 1.5 um gave 38.9 dB at fast_hot_low.
- The replica in 5 um fingers with rep at vreg (lvt rb 1.0/0.5 um and cascode 10.5/0.5 um) and nothing else. Its gds/gm matched the pass's within 9 % at every corner, but the sink ripple was then left uncancelled, and the figure was 33.4 to 41.7 dB. The lvt cascode at 0.5 um also had a gain of only 11 at fast_hot_low, so rep followed vdd18 by 10 %.
- The sink mirror (xmd_n3, xmd_sink, xmd_rbs) at 2/2 um instead of 2/0.5 um. It halved the sink's drain conductance term, but n3 then cost 19 degrees of phase margin at ss, -40 C and 8 mA. At 2/1 um it cost 6 degrees for under 1 dB.
- A shorter replica (10/0.17 um) to overcancel on purpose. Its gds/gm over the pass's went from 1.02 at ss to 1.49 at ff and at fast_hot_low, and the figure at ss was 40.5 dB.
- The wider bias mirror with xmd_cas at 8/1 um. xmd_in went into triode at ss (70 mV across it against a vdsat of 92 mV), the loop lost its gain, and the figure was 35.8 dB at ss. With the mirror at 16/8 um it fell to 18 dB.
- The bias mirror at 4/8 and 6/8 um instead of 8/8 um, with xmd_cas at 16/1 um. They leave xmd_in more headroom at 8 mA, but 4/8 um gave 43.9 dB at fast_hot_low and 6/8 um 43.1 dB at slow_passives_low, against 45.8 and 43.8 dB at 8/8 um. The phase margin at ss, -40 C and 8 mA was 37 and 42 degrees against 50.
- xmd_rb at 6, 7 and 8 um. At 8 um the rejection at 8 mA fell to 36.4 dB at fast_hot_low and 36.7 dB at ss. 6 um gave 44.1 to 46.0 dB and 7 um 44.8 to 48.9 dB at the five points of the table, with 40.3 and 41.4 dB at ss, -40 C and 8 mA. We took 6.5 um.
- A cascode on xmd_sink with an ideal gate bias of 1.0 V gave 49.5 to 53.0 dB with rb at 6 um. It was not built, because it needs its own bias branch and raises the lowest gate voltage, where the dropout at ss and -40 C has 9 mV to spare.

We kept the change.
