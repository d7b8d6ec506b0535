# start_settle, attempt 2: joint switch off vref

As attempt 1, with xsw4 joining filt_c to filt_mid instead of vref. Every filter node is still shorted during START, and vref carries only the well junction of xsw2 again. The bandgap change of attempt 1 stays.

| Bench, schematic | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| startup settle_us (at most 3.0) | 2.35 | 2.28 | 5.90 | 2.59 | 1.90 | 1.90 |
| startup vreg_settle_us | 2.35 | 2.28 | 5.90 | 2.59 | 1.90 | 1.90 |
| startup bias_settle_us | 1.99 | 2.10 | 3.13 | 2.43 | 1.79 | 1.88 |
| ldo psrr_1mhz_db (at least 42) | 48.17 | 48.12 | 49.94 | 50.00 | 43.04 | 42.99 |
| ldo psrr_rail_1mhz_db | 42.39 | 42.37 | 41.56 | 41.56 | 47.37 | 47.30 |
| ldo dropout_v (at most 0.20) | 0.0648 | 0.0649 | 0.0871 | 0.0872 | 0.1347 | 0.1346 |
| ldo noise_100khz_nv | 139.06 | 139.07 | 138.97 | 138.98 | 150.86 | 150.89 |
| ldo noise_1mhz_nv | 50.58 | 50.58 | 64.17 | 64.17 | 42.80 | 42.80 |
| ldo iq_ua | 59.8 | 64.6 | 44.2 | 48.2 | 75.0 | 80.8 |
| ldo vreg_step_mv | 6.92 | 6.12 | 8.41 | 5.11 | 8.13 | 8.14 |
| ldo vreg_settle_us | 2.01 | 1.62 | 2.66 | 2.14 | 1.44 | 1.14 |
| ldo vbg_v | 1.1991 | 1.1992 | 1.1921 | 1.1921 | 1.1938 | 1.1940 |

Runs: `signoff sim signoff/pll.toml startup --corner X` and `... ldo --corner X` at tt, ss and ff, before on the circuits at HEAD and after with this change.

At ss vbg is 1.1920 V when START ends, within 0.1 mV of its final value. After START vreg stays between 0.24 % and 0.57 % below its final value, and bias_bank is 0.49 % above its own at 3.0 us after en (startup bench waveforms, ss). The noise stays within 0.03 nV/rtHz, the rejection within 0.07 dB of the circuits at HEAD, and the largest step falls from 8.4 to 8.1 mV.

The divider bench at tt gives the same figures as before, because it holds neither block. The detect bench at tt moves its trip by 0.03 mV (393.99 to 394.02 mV) and its settling by under 1 ps, and the buffer figures do not move (runs of both benches on these circuits and on a copy of the tree with HEAD's ldo and bandgap). The pump, supply, model and loop benches also see vbg, which is 0.1 mV higher at tt and 0.2 mV at ff. They were not run.

Two side effects show at ff in the startup bench:

- vbg overshoots to 1.248 V for about 20 ns at 0.54 us, while the start kick still drags pg down and the six output units charge the filter. The regulator is not yet running then. A kick resistor of 300 um instead of 200 um removed the overshoot but took ss to 3.11 us (scratch run), so the kick stays.
- vreg peaks at 1.475 V at 0.96 us during START (1.388 V before), and at tt at 1.401 V (1.347 V before). This is the regulator's own start with vref arriving earlier. It stays below the rail that the same devices see in bypass (1.85 V at ff).

We kept it. start_settle is met at tt, ss and ff, and every ldo row stays met.
