# Block benches at the crossings

Each block's shortest bench was run once, outside CI, at the four crossings that the specification's ranges allow. `make crossings` runs them from `benches/crossings.toml`, which holds the crossing corners and no rows, so it only prints. All figures are from the schematic.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 125 C | low |
| slow_passives_low | ss | 1.71 V | 125 C | low |
| fast_passives_high | ff | 1.89 V | -40 C | high |

The vco and amplitude benches were run again after the vco deck was split in two, and the pump bench at slow_cold after the phase detector's x keepers were lengthened. The other figures come from the first pass on the circuits of the same day.

## Results

Figures that miss a row of `signoff/pll.toml` are in bold. A dash means the bench stopped.

| Figure (row) | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.716 | 3.635 | 3.877 | - |
| f_high_ghz (at least 4.10) | 4.484 | 4.468 | 4.689 | - |
| overlap_pct (at least 25) | 90.6 | 111.7 | 97.1 | - |
| band_reach_step (at least 0.8) | 0.910 | 1.040 | 0.937 | - |
| kvco_ratio (at most 1.4) | 1.18 | 1.09 | 1.24 | - |
| push_vreg_mhz_v (at most 30) | 2.6 | 4.4 | 10.1 | - |
| push_bank_mhz_v (at most 3) | 0.78 | **6.48** | 0.30 | - |
| startup_gm_ms (at least 19) | 22.7 | 24.6 | 22.7 | - |
| amp_top_margin_mv (at least 0) | 40.7 | 307 | 400 | not finished |
| amp_top_margin_bypass_mv (at least 0) | 27.8 | 333 | 433 | not finished |
| bypass_stress_v (at most 1.98) | 1.16 | 1.19 | 1.29 | not finished |
| static error at 0.5 V, ps (at most 50) | 0.69 | 9.5 | 5.0 | 7.9 |
| static error at 1.3 V, ps (at most 50) | 5.8 (after the keeper fix) | 6.6 | 5.7 | 11.1 |
| offset_sens_fs_mv, nominal (within 25) | -4.5 (after the keeper fix) | 16.7 | -22.8 | 1.6 |
| divider count_ok | **no fb edge** | 1 | 1 | 1 |
| fb_sens_vdd18_fs_mv (at most 20) | - | 12.5 | 18.7 | 11.3 |
| fb_sens_vreg_fs_mv (at most 1300) | - | 758 | 1280 | 943 |
| smallest retime window, ps | - | 145 | 219 | 144 |
| psrr_1mhz_db (at least 42) | **34.7** | **36.3** | 55.9 | 45.6 |
| dropout_v (at most 0.20) | **0.207** | 0.092 | 0.078 | 0.114 |
| buffer_swing_mv (at least 300) | 317 | 356 | 303 | 443 |
| buffer_ma (at most 3) | 1.43 | 2.37 | 1.91 | 2.19 |
| detect_settle_ns (at most 100) | 9.6 | 6.9 | 7.0 | 9.0 |
| startup settle_us (at most 3.0) | **low tap never settles** | **5.47 (vbank)** | 2.25 | **deck stops** |

## What failed and what was done

- The phase detector stopped at slow_cold: its x keepers held x low against the series pull-ups. They are now 4 um long, and the pump bench runs there (`doc/notes/crossings-slow-cold.md`). This is mended.
- The divider chain stops at slow_cold. The CML-to-CMOS converter's self-biased first stage has no overdrive at ss, -40 C and 1.71 V, and once that is repaired in a scratch copy the vreg flop's clock buffer does not swing. The repair of the second fault is not found yet, so the chain is listed in `signoff/pending` (key `crossings`).
- At slow_cold the low analog varactor tap does not settle, because its start switch has no overdrive there and the bias references start late. Listed.
- At fast_passives_high the vco, amplitude and startup decks stop on the kit varactor model's cosh overflow at the operating point. The first loop met the same overflow (`doc/notes/vco_core-operating-point.md`) and a bleed on the tail gate cured it then; the new varactor string needs the same care. Listed.
- At fast_hot_low the bank rail pushes 6.5 MHz/V against 3 and settles in 5.5 us against 3.0. The rail's start switch and filter are sized for the typical corners. Listed.
- The regulator's rejection at 1 MHz falls to 34.7 dB at slow_cold and 36.3 dB at fast_hot_low, against the 42 dB that the feedback path's share needs, and its dropout is 0.207 V at slow_cold against 0.20 V. The cascodes added for rejection run out of headroom when cold (`doc/attempts/fb_vreg_sensitivity-5.md`). Listed.

## CPU

Each crossing ran about 300 s of vco bench, 90 to 135 s of amplitude, 140 to 160 s of detect, 50 to 65 s of divider, 35 to 55 s of ldo, 6 s of startup, and 5 to 29 s for each pump run, with two or four runs at a time. The whole pass took about 45 CPU-minutes.
