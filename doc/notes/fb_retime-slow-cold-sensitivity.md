# Feedback edge supply sensitivity at slow and cold

At the slow_cold crossing (ss devices, -40 C, 1.71 V, high resistors and capacitors) the retimed fb edge moved 28.45 fs/mV of vdd18 and 1974.5 fs/mV of vreg (divider bench, run sc_base, schematic), against the 20 and 1300 fs/mV that the rows fb_sensitivity and fb_vreg_sensitivity ask at tt, ss and ff. No row judges these figures at slow_cold. After the change below they are 13.2 and 1658.9 fs/mV (run a1_slow_cold, schematic). The vdd18 figure is within its limit, and the vreg figure stays 28 % above it.

## Method

Scratch copies of the divider deck in build/fbsc give each supply group of the chain its own source and step one group at a time by 20 mV, 16 ns apart. Each group is read from the fb edges before and 15 ns after its step, as the bench reads its own two steps. The sums came within 0.3 % of the bench for vreg and within 3.4 fs/mV for vdd18. A second form of the deck steps all of vdd18 at 76 ns and all of vreg at 92 ns as the bench does, and it agrees with `signoff sim` within 0.6 fs/mV.

## Cause

Signed shares of fb less ref per mV of each group (scratch, schematic). The fb edge is launched by the vreg flop, so only the clock path to that flop and what follows it count, as long as the flop's master has settled when it is clocked.

The vdd18 groups are stepped last, more than 200 ns into the run, and each share is corrected for the drift seen between 60 and 68 ns. In a3_split (the withdrawn attempt 3) that drift was 0.02 ps a period, which can put each group off by up to 2 fs/mV, so its vdd18 shares add up to 28.1 fs/mV against 13.55 fs/mV in the bench and serve only as a guide. In a3_split the data path before the vreg flop also shows (d3 inverter +13 fs/mV of vreg, vdd18 chain +5.9 fs/mV of vdd18, both in the other rows), against at most 1.4 fs/mV before, because setup3 at slow_cold was 261.5 ps there.

| Supply group | ss (base_ss) | slow_cold (base_sc) | slow_cold, withdrawn attempt 3 (a3_split) |
|---|---|---|---|
| cml_div2 | -57 | -187 | -108 |
| converter first stage | -340 | -613 | -390 |
| converter second stage and keepers | +230 | +276 | +160 |
| ck3 inverter | -280 | -252 | -226 |
| ck4 and ck5 | -159 | -162 | -170 |
| vreg flop clock buffer | -92 | -129 | -129 |
| vreg flop master and slave | -291 | -595 | -260 |
| xmp18 source | -253 | -305 | -300 |
| Other vreg devices | -24 | 0 | +6 |
| ga pull-ups on vdd18 | +23 | +24 | +25 |
| level shifter and xmp12 on vdd18 | -12 | -1 | -11 |
| Other vdd18 devices | +2 | +8 | +14 |

Three things grow at cold.

- The q3 pull-up of the vreg flop (xmp8 of fb_retime_dff_low) was a regular PMOS, with about 0.43 V of overdrive at 1.35 V and -40 C. The flop's master and slave share doubled.
- The self-biased first stage of the converter sits near the thresholds of both its devices. bp swings only from 0.37 to 0.99 V and cp from 0.05 to 1.18 V, against 0.31 to 1.09 V and 0.04 to 1.28 V at ss. The slow edges follow vreg, and they follow the CML swing too, which is why cml_div2's own vreg (its tail current) shows up here while its own delay moves by less than 0.3 ps.
- On vdd18, the ga discharge adds the same +24 fs/mV at ss and at cold. At ss the weak xmp12 from vdd18 takes part in the fb edge and gives back -12 fs/mV, but at cold the level shifter's regular NMOS (xmn11), with a vreg-level gate, let x fall only after fb had crossed the phase detector's threshold.

## Fix

| Cell and device | Was | Now | Purpose |
|---|---|---|---|
| fb_retime_dff_low xmp8 | pfet_01v8 2/0.15 | pfet_01v8_lvt 2/0.35 | q3 rises with overdrive at cold |
| fb_retime xmn11 | nfet_01v8 0.5/0.15 | nfet_01v8_lvt 0.5/0.15 | xmp12 shares the fb edge at cold |

No node was renamed, so the initial conditions and the q3 probe of model/loop.py still apply. The lvt q3 pull-up alone had raised the vdd18 figure to 22.0 fs/mV at ss in an earlier design (`fb_retime-phase-detector-input.md`). With the lvt xmn11 beside it the figure is 16.25 fs/mV there (run a1_ss).

A faster converter (200 fF coupling, a 1.5 times wider first stage and keepers at a tenth, attempts 2 and 3) took the vreg figure at slow_cold to 1428.5 fs/mV. It was withdrawn, because its self-bias takes about 7 ns to settle and the loop bench's locked run at tt and 128 MHz then counted 24 cycles in its first interval (`doc/attempts/fb_sensitivity_slow_cold-3.md`).

## Figures

Divider bench, schematic. The runs before are final_tt, final_ss and final_ff (`divider-slow-cold.md`) and sc_base. The runs after are a1_tt, a1_ss and a1_ff (`signoff sim signoff/pll.toml divider --corner X`) and a1_slow_cold.

| Figure (row) | tt | ss | ff | slow_cold |
|---|---|---|---|---|
| fb_sens_vdd18_fs_mv (at most 20), before | 10.45 | 17.45 | 9.0 | 28.45 |
| fb_sens_vdd18_fs_mv, after | 5.55 | 16.25 | 1.25 | 13.2 |
| fb_sens_vreg_fs_mv (at most 1300), before | 1141 | 1262 | 991 | 1974.5 |
| fb_sens_vreg_fs_mv, after | 1065 | 1250.8 | 867.9 | 1658.9 |
| count_ok, after | 1 | 1 | 1 | 1 |
| setup3_ps, before and after | 365, 365.2 | 306, 306.3 | 385, 384.6 | 285.4, 285.5 |
| hold3_ps, before and after | 103, 103.0 | 162, 161.7 | 91, 91.4 | 167.5, 167.5 |
| div_delay_ps, before and after | 628, 627.5 | 790, 815.1 | 482, 463.3 | 782.4, 740.9 |

The windows of stages 1 and 2 and the clk2g duty did not move by more than 0.5 ps and 0.1 %. The divider bench was not run at the other three crossings with this change.

## Open

Nothing is open here. The retimer's later change for low vreg (`fb_retime-low-vreg.md`) took the vreg figure at slow_cold to 1230 fs/mV, inside the 1300 that holds at tt, ss and ff.

## CPU

| Run | CPU (s) |
|---|---|
| divider at slow_cold (sc_base, a1_slow_cold, and a2_slow_cold and a3_slow_cold of the withdrawn attempts) | 44.7, 44.9, 45.1, 45.0 |
| divider at ss and ss at -40 C (a1_ss, a2_ss, a3_ss) | 88.3, 88.3, 89.3 |
| divider at tt and tt at -40 C (a1_tt, a3_tt) | 95.0, 93.8 |
| divider at ff and ff at -40 C (a1_ff, a3_ff) | 100.5, 96.6 |
| divider at the other crossings (a3_slow_passives_low, a3_fast_hot_low, a3_fast_passives_high) | 44.0, 45.7, 49.5 |
| scratch decks with one group stepped at a time (base_sc, base_ss, A_sc, B_sc, a3_split) | 124 to 134 each |
| scratch decks with the bench's steps (AB_scb, C1_sc to F2_sc, F1_ss, cur_*) | 44 to 48 each |
