# Block benches at the crossings

Each block's shortest bench was run once, outside CI, at the four crossings that the specification's ranges allow. `make crossings` runs them from `benches/crossings.toml`, which holds the crossing corners and no rows, so it only prints. Every bench that holds the VCO core simulates its extracted netlist; every other block is its schematic.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 125 C | low |
| slow_passives_low | ss | 1.71 V | 125 C | low |
| fast_passives_high | ff | 1.89 V | -40 C | high |

Slow and cold and fast, hot and low also have their own rows in `signoff/pll.toml`, on the ss and ff corners with `at` (divider count, regulator rejection and dropout, start-up settling, bank pushing). Fast devices with high passives cannot be a row, because `at` does not set the passive corner, so only this run covers it.

## Results

One `make crossings` pass on the merged circuits of the whole-loop step (the ldo bench at slow_cold was run again after its start-up measure was made optional, and the detect bench at every crossing after its trip ramp was taken down to 0.34 V, `amp_detect-trip-ramp.md`). A dash means the bench gave no value for the figure. The limits are those of the rows at tt, ss and ff. The trim switch, regulator and retimer changes at the end of "What was mended" came after this pass. Their figures come from the runs named there, and the whole pass was not repeated after them.

| Figure (row) | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.817 | 3.658 | 3.878 | 3.605 |
| f_high_ghz (at least 4.10) | 4.533 | 4.358 | 4.541 | 4.348 |
| overlap_pct (at least 25) | 90.57 | 113.3 | 92.85 | 109.3 |
| band_reach_step (at least 0.8) | 0.9381 | 1.073 | 0.9612 | 1.041 |
| kvco_ratio (at most 1.4) | 1.267 | 1.125 | 1.254 | 1.079 |
| push_vreg_mhz_v (at most 30) | 55.32 | 10.99 | 21.36 | 4.041 |
| push_bank_mhz_v (at most 3) | 0.16 | 1.992 | 0.1448 | 0.4651 |
| startup_margin (at least 3) | 3.843 | 3.717 | 3.947 | 3.529 |
| amp_top_margin_mv (at least 0) | 172.3 | 411.6 | 500.4 | 86.82 |
| amp_top_margin_bypass_mv (at least 0) | 154.8 | 456.6 | 552.4 | 80.19 |
| bypass_stress_v (at most 1.98) | 1.17 | 1.145 | 1.238 | 1.349 |
| static_error_ps (0.5 V) (at most 50) | 2.414 | 8.23 | 4.312 | 11.41 |
| static_error_ps (1.3 V) (at most 50) | 4.948 | 6.025 | 6.253 | 10.93 |
| offset_sens_fs_mv (1.3 V) (within 25) | -5.797 | 16.66 | -23.76 | 0.2838 |
| count_ok (1) | 1 | 1 | 1 | 1 |
| fb_sens_vdd18_fs_mv (at most 20) | 28.45 | 10.75 | 19.2 | 9.75 |
| fb_sens_vreg_fs_mv (at most 1300) | 1974 | 800.9 | 1274 | 990 |
| psrr_1mhz_db (at least 42) | 44.19 | 34.34 | 52.85 | 60.89 |
| dropout_v (at most 0.20) | 0.1905 | 0.1111 | 0.06666 | 0.09399 |
| buffer_swing_mv (at least 300) | 317.4 | 356 | 303.5 | 443.1 |
| buffer_ma (at most 3) | 1.43 | 2.366 | 1.914 | 2.186 |
| detect_settle_ns (at most 100) | 9.606 | 6.865 | 6.993 | 8.989 |
| settle_us (at most 3.0) | - | 1.309 | 1.687 | 2.842 |

## What is open

- Start-up at slow_cold: the regulator has not started when START ends (vreg 0.44 V then in the ldo bench), so vreg and the high, bank and low taps end outside their bands in the startup bench. Row start_settle_slow_cold stands in `signoff/pending` with its attempts.

## What was mended

- The retimer's vreg clock has a CML preamplifier and a split-bias first stage, and the vreg flop's slave pass is lvt (`fb_retime-low-vreg.md`). The chain divides at slow_cold down to 1.17 V of vreg, and the divider bench gives 14.4, 12.7, 17.6 and 2.9 fs/mV of vdd18 and 1230, 731.6, 1156 and 746.5 fs/mV of vreg at slow_cold, fast_hot_low, slow_passives_low and fast_passives_high (runs fin_div_slow_cold to fin_div_fast_passives_high, schematic).
- The divider chain runs at slow_cold (`divider-slow-cold.md`), and the regulator meets its rejection and dropout there (`ldo-slow-cold.md`).
- The regulator rejects 45.8 dB at 1 MHz at fast_hot_low, against 34.3 dB in the pass above, because its replica now shares the pass's bias and model bin and its cascode bias is quieter (`ldo-fast-hot-low.md`, ldo bench runs build/runs/a1_*, schematic). The same change gives 44.5, 43.8 and 45.7 dB at slow_cold, slow_passives_low and fast_passives_high, and the rows at tt, ss and ff stay met. Dropout at fast_hot_low rose to 0.124 V and settle_us to 1.41 us.
- The bank rail settles and pushes within its rows at fast_hot_low (`bank_driver-fast-hot-low.md`), and the low tap's start switch and the references' start were mended for slow_cold (`startup-slow-cold.md`).
- The vco, amplitude and startup decks run to the end at fast_passives_high (`crossings-fast-passives-high.md`).
- The phase detector's x keepers were lengthened for slow_cold (`crossings-slow-cold.md`).
- The feedback edge's sensitivity at slow_cold fell from 28.45 to 13.2 fs/mV of vdd18 and from 1974.5 to 1658.9 fs/mV of vreg, with an lvt q3 pull-up and level shifter pull-down in fb_retime (`fb_retime-slow-cold-sensitivity.md`, divider bench run a1_slow_cold, schematic). The other three crossings were not run with this change.
- The detect bench gives its figures at slow_cold again. Its trip ramp turned at 0.37 V, only 8 mV under the trip there, and since the ramps were shortened to 0.2 mV/ns the comparator rose only after the turn. The ramp now turns at 0.34 V (`amp_detect-trip-ramp.md`).
- push_vreg at slow_cold came through the tail trim switches, which ran near threshold there. They are low-threshold now, and the vco bench gives 28.78 MHz/V at slow_cold in place of the 55.32 of the table (run vco_lvt_slow_cold, extracted core, `vco_core-trim-switches.md`).

## CPU

The pass took about 100 CPU-minutes with the machine shared by other runs: 340 to 445 s of vco bench a crossing, 140 to 220 s of amplitude, 120 to 135 s of detect, 70 to 100 s of divider, 30 to 70 s of ldo, 11 to 14 s of startup, and 6 to 34 s for each pump run.
