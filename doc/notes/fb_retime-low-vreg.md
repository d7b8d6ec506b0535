# Feedback edge at low vreg, slow and cold

At ss devices, -40 C and 1.71 V with resistors and capacitors high (slow_cold), the retimer's vreg clock stopped below about 1.335 V of vreg, and fb had no edge. The regulator's lowest output after START at this crossing is 1.288 V (feedback bench), so a cold start there could not count its first band. The divider bench did not see this, because it holds vreg at 1.35 V.

## Bench and row

The feedback bench (`benches/feedback.sp`) first starts the bandgap and regulator from en, with start held for the sequencer's 192 cycles and a 4.9 mA mirror load, and takes the lowest vreg from the end of START to 8 us. It then holds the divider chain at that level with an oscillator sine of 0.40 V at 4.118 GHz (band 8 at 0.9 V, vco bench at slow_cold, extracted core), and at 4% below it at 4.2 GHz. Each run must give fb edges exactly 32 oscillator cycles apart from 20 to 130 ns. Row feedback_count_slow_cold holds this at ss and -40 C.

| Feedback bench, schematic, ss, -40 C, 1.71 V | Before (fbk_base, commit a862267) | After (fin_fbk) |
|---|---|---|
| lowest vreg after START (V) | 1.2884 | 1.2884 |
| fb edges at 1.2884 V, 4.118 GHz | 0 | 14 |
| fb edges at 1.2368 V, 4.2 GHz | 0 | 15 |
| count_ok | 0 | 1 |

## Cause

At this crossing the lvt thresholds add up to about the supply. A scratch DC run (ss, -40 C) gave these drain currents at 0.65 V across the device:

| Gate drive | nfet_01v8_lvt 2/0.15 | pfet_01v8_lvt 4/0.35 | pfet_01v8 4/0.35 |
|---|---|---|---|
| 0.6 V | 0.26 uA | 3.8 uA | 8 pA |
| 0.7 V | 4.1 uA | 12.6 uA | 0.23 nA |
| 0.8 V | 32 uA | 29 uA | 3.2 nA |

Two stages failed.

- The first stage of the clock converter was an inverter biased at its own trip point through a feedback resistor. At vreg near 1.3 V both of its devices sat near 0.65 V of gate drive and carried a few uA, so the 0.31 to 0.42 V swing of the CML divider reached bp as 0.4 V, and the cross-coupled second stage stayed latched.
- With the clock mended, the vreg flop still held q3. Its slave pass xmp7 was a regular PMOS, which is off at this crossing, and the NMOS beside it lifts s1 only to about 0.7 V against the slave keeper.

## Fix

| Part | Now |
|---|---|
| clock preamplifier | a CML pair (nfet_01v8_lvt 4/0.15) with 5 k loads, tail mirrored 10:1 from an 18 k reference on vreg (0.27 mA at tt); it lifts the swing from 0.47 to 0.68 V at tt before the coupling caps |
| first stage | split bias: the PMOS gates have their own 25 fF coupling caps and sit a replica's diode voltage below vreg (pfet_01v8_lvt 1/0.35 with 55 k, 11 uA at tt), so the PMOS carries four times the replica's current whatever the NMOS threshold; the NMOS keeps its self-bias, which puts bp where the NMOS carries the same |
| vreg flop, slave pass xmp7 | pfet_01v8_lvt 1.68/0.35 in place of pfet_01v8 1.68/0.15 |

The master's inverter pull-up (xmp4) stays regular. As lvt 1.68/0.35 it also worked, but it loads m1 and raised the vreg figure at ss by 86 fs/mV in a scratch run (v5).

The chain now divides at 4.2 GHz and 0.40 V down to 1.17 V of vreg at slow_cold and fails at 1.15 V, where the master of the vreg flop no longer settles (scratch count deck, runs fin_1.17 and fin_1.15). The regulator's lowest output is 118 mV above that. Before the fix the same deck divided at 1.345 V and not at 1.33 V (4.115 GHz, 0.45 V).

## Figures

Divider bench, schematic. "Before" is commit 66c8cfc (runs base_div_tt, base_div_ss, base_div_ff, whose ss run holds ss at -40 C). "After" is the fix (fin_div_tt, fin_div_ss, fin_div_ff, and fin_div_slow_cold to fin_div_fast_passives_high from `benches/crossings.toml`). The three other crossings were not run before the fix in this work.

| Figure | tt | ss | ff | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|
| fb_sens_vdd18_fs_mv (at most 20), before | 5.55 | 16.25 | 1.25 | 13.2 | | | |
| fb_sens_vdd18_fs_mv, after | 6.15 | 16.9 | 0.95 | 14.4 | 12.7 | 17.6 | 2.9 |
| fb_sens_vreg_fs_mv (at most 1300), before | 1065 | 1250.8 | 867.9 | 1658.9 | | | |
| fb_sens_vreg_fs_mv, after | 941.1 | 1169 | 740.3 | 1230 | 731.6 | 1156 | 746.5 |
| setup3_ps, before | 365.2 | 306.3 | 384.6 | 285.5 | | | |
| setup3_ps, after | 389.3 | 350.8 | 407 | 227.9 | 408.2 | 329.4 | 421.7 |
| hold3_ps, before | 103.0 | 161.7 | 91.4 | 167.5 | | | |
| hold3_ps, after | 81.3 | 118.9 | 71.3 | 213.3 | 74.9 | 140 | 56.8 |
| div_delay_ps, before | 627.5 | 815.1 | 463.3 | 740.9 | | | |
| div_delay_ps, after | 644.6 | 853.6 | 479 | 687.8 | 600.5 | 811.3 | 515.3 |

count_ok is 1 in every run. The stage 3 clock now comes about 20 ps later at tt and ff and earlier at slow_cold, so hold3 is smaller at the fast corners (56.8 ps at fast_passives_high). These are windows, not margins net of the flop's own hold time, which was not characterised. The windows of stages 1 and 2 and the clk2g duty did not move. The vreg figure at slow_cold is now inside the 1300 fs/mV that holds at tt, ss and ff.

The retimer draws 652 uA from vreg at tt against 343 uA before (scratch count deck, 4.0 GHz), 0.42 mW more at 1.35 V.

The loop bench at tt, ss and ff and the bypass bench at tt were run on the fix with the extracted core (fin_loop_tt, fin_loop_ss, fin_loop_ff, fin_bypass_tt). Every lock, start, count, sign, model_agreement, osc_calibration_offset and power row is met, with count 0 and sign 1 in all seven runs, lock at most 66.86 ps (ss, 122 MHz), model agreement at most 11.26% and power 13.22 mW at tt. The loop bench reads the divider delay from the last q edge before q3 rises, and at ss the clock path from q to q3 is now longer than one q period, so the reading is 357.7 and 370.0 ps at 125 and 128 MHz and 857.0 ps at 122 MHz, one q period apart.

The model bench at tt, ss and ff (fin_model_tt, fin_model_ss, fin_model_ff, model with the extracted core) meets every row it met before. supply_jitter is 0.326, 0.648 and 0.523 ps at tt, ss and ff, against 0.76 ps at ss in the CI run of 7f54a34, because the feedback edge moves less with vreg. cold_start is 30.43, 28.47 and 30.3 us. temperature_hold, vctrl_excursion and track_step_error miss as before (570, 0 and 1358 cycles; 1.5296 V at ff; 1085.5, 946.3 and 1400.5 ps), because they rest on the bank driver's step.

## Variants tried

Scratch copies of the chain (count deck at slow_cold, 4.2 GHz, 0.40 V) and the divider bench at ss, schematic:

| Variant (run) | Lowest vreg that divides | fb_sens_vreg_fs_mv at ss |
|---|---|---|
| resistor loads in place of the first stage's PMOS (v1a to v1d) | 1.30 V for one of four, none at 1.20 V | not run |
| split bias alone (v2a to v2d) | 1.30 V for two of four, none at 1.20 V | not run |
| preamplifier, 0.3 mA tail, and lvt xmp4 and xmp7 (v4) | 1.20 V | 1293.2 |
| preamplifier, 0.45 mA tail, 3 k loads, lvt xmp7 (v9c) | none at 1.20 V | 1177.4 |
| preamplifier and split bias, lvt xmp4 and xmp7 (v8b) | 1.18 V | 1134.9, with hold3 70.7 ps at ff |
| preamplifier and split bias, lvt xmp7 (s5, the fix before its junction areas were entered) | 1.18 V | 1163 |

The lvt xmp4 raised the vreg figure at ss (v5, the flop change alone: 1336.9 fs/mV), and the split bias lowered it at every corner.

## CPU

| Run | CPU (s) |
|---|---|
| feedback bench, ss at -40 C (fbk_base, fin_fbk) | 145.5, 165.8 |
| divider bench at tt, ss and ff, each with its -40 C point (fin_div_tt, fin_div_ss, fin_div_ff) | 125.0, 118.8, 132.2 |
| divider bench at the crossings (fin_div_slow_cold to fin_div_fast_passives_high) | 60.5 to 67.1 |
| loop bench at tt, ss and ff, three references each (fin_loop_tt, fin_loop_ss, fin_loop_ff) | 1183.5, 1058.3, 1302.4 |
| bypass bench at tt (fin_bypass_tt) | 376.2 |
| whole transistor loop at tt, 125 MHz (`make loop` on a clean clone of commit 8341420) | 1766.3 |
| model bench at tt, ss and ff (fin_model_tt, fin_model_ss, fin_model_ff) | 473.3, 441.7, 494.9 |
| scratch count decks, one each | 50 to 75 |

The feedback bench spends about 10 s on the regulator's start and about 75 s on each run of the chain. The runs named fin_ shared the machine with up to seven others; `make loop` ran with little else beside it, and locked to 48.66 ps after 87 cycles with the model within 16.72%.
