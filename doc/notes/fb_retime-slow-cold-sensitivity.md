# Feedback edge supply sensitivity at slow and cold

At the slow_cold crossing (ss devices, -40 C, 1.71 V, high resistors and capacitors) the retimed fb edge moved 28.45 fs/mV of vdd18 and 1974.5 fs/mV of vreg (divider bench, run sc_base, schematic), against the 20 and 1300 fs/mV that the rows fb_sensitivity and fb_vreg_sensitivity ask at tt, ss and ff. No row judges these figures at slow_cold. After the changes below they are 13.55 and 1428.5 fs/mV (run a3_slow_cold, schematic). The vdd18 figure is within its limit, and the vreg figure stays 10 % above it.

## Method

Scratch copies of the divider deck in build/fbsc give each supply group of the chain its own source and step one group at a time by 20 mV, 16 ns apart. Each group is read from the fb edges before and 15 ns after its step, as the bench reads its own two steps. The sums came within 0.3 % of the bench for vreg and within 3.4 fs/mV for vdd18. A second form of the deck steps all of vdd18 at 76 ns and all of vreg at 92 ns as the bench does, and it agrees with `signoff sim` within 0.6 fs/mV.

## Cause

Signed shares of fb less ref per mV of each group (scratch, schematic). The fb edge is launched by the vreg flop, so only the clock path to that flop and what follows it count, as long as the flop's master has settled when it is clocked.

The vdd18 groups are stepped last, more than 200 ns into the run, and each share is corrected for the drift seen between 60 and 68 ns. In a3_split that drift was 0.02 ps a period, which can put each group off by up to 2 fs/mV, so its vdd18 shares add up to 28.1 fs/mV against 13.55 fs/mV in the bench and serve only as a guide. In a3_split the data path before the vreg flop also shows (d3 inverter +13 fs/mV of vreg, vdd18 chain +5.9 fs/mV of vdd18, both in the other rows), against at most 1.4 fs/mV before, because setup3 at slow_cold is now 261.5 ps.

| Supply group | ss (base_ss) | slow_cold (base_sc) | slow_cold after (a3_split) |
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
| fb_retime xcp, xcn | 50 fF (5 x 5 um) | 200 fF (10 x 10 um) | more of the CML swing at the converter |
| fb_retime xmp2, xmp3 | pfet_01v8_lvt 4/0.35 | pfet_01v8_lvt 6/0.35 | wider bp swing at cold |
| fb_retime xmn2, xmn3 | nfet_01v8_lvt 2/0.15 | nfet_01v8_lvt 3/0.15 | as above |
| fb_retime xmp6, xmp7 | pfet_01v8_lvt 0.84/0.35 | pfet_01v8_lvt 0.42/0.35 | keepers at a tenth, faster cp |
| fb_retime xmn6, xmn7 | nfet_01v8_lvt 0.42/0.15 | nfet_01v8_lvt 0.42/0.3 | as above |

No node was renamed, so the initial conditions and the q3 probe of model/loop.py still apply. The lvt q3 pull-up alone had raised the vdd18 figure to 22.0 fs/mV at ss in an earlier design (`fb_retime-phase-detector-input.md`). With the lvt xmn11 beside it the figure is 16.25 fs/mV there (run a1_ss). The retimer draws 365 uA from vreg at tt instead of 344 uA, and 263 uA at slow_cold instead of 244 uA (scratch runs cur_a3_tt, cur_head_tt, cur_a3_sc and cur_head_sc, average from 60 to 76 ns, schematic). The wider first stage takes 33 uA more at tt (82 to 115 uA), and the second stage 13 uA less, because its keepers fight less.

## Figures

Divider bench, schematic. The runs before are final_tt, final_ss and final_ff (`divider-slow-cold.md`) and sc_base. The runs after are a3_tt, a3_ss and a3_ff (`signoff sim signoff/pll.toml divider --corner X`) and a3_slow_cold.

| Figure (row) | tt | ss | ff | slow_cold |
|---|---|---|---|---|
| fb_sens_vdd18_fs_mv (at most 20), before | 10.45 | 17.45 | 9.0 | 28.45 |
| fb_sens_vdd18_fs_mv, after | 6.15 | 17.01 | 1.6 | 13.55 |
| fb_sens_vreg_fs_mv (at most 1300), before | 1141 | 1262 | 991 | 1974.5 |
| fb_sens_vreg_fs_mv, after | 1067.5 | 1233.4 | 857.5 | 1428.5 |
| count_ok, after | 1 | 1 | 1 | 1 |
| setup3_ps, before and after | 365, 344.8 | 306, 282.9 | 385, 368.0 | 285.4, 261.5 |
| hold3_ps, before and after | 103, 123.1 | 162, 185.4 | 91, 107.7 | 167.5, 192.1 |
| div_delay_ps, before and after | 628, 608.7 | 790, 794.5 | 482, 447.7 | 782.4, 716.1 |

The windows of stages 1 and 2 and the clk2g duty did not move by more than 0.5 ps and 0.1 %. The converter now runs faster, so the stage 3 clock comes earlier and hold3 grows by 17 to 25 ps at the cost of setup3.

The other crossings, with `signoff sim benches/crossings.toml divider --corner X` (runs a3_slow_passives_low, a3_fast_hot_low, a3_fast_passives_high, schematic):

| Figure | slow_passives_low before | after | fast_hot_low before | after | fast_passives_high before | after |
|---|---|---|---|---|---|---|
| count_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| fb_sens_vdd18_fs_mv | 19.2 | 17.5 | 10.75 | 12.7 | 9.75 | 2.35 |
| fb_sens_vreg_fs_mv | 1274 | 1239.0 | 801 | 780.5 | 990 | 862.6 |
| hold3_ps | 161 | 184.3 | 129 | 147.4 | 91 | 110.0 |

## Open

The vreg figure at slow_cold is 1428.5 fs/mV against 1300. The 1300 fs/mV of the row is paired with 42 dB of regulator rejection at 1 MHz. With the 44.5 dB that `crossings.md` gives for the regulator at slow_cold, the path would add 2 · 20 mV · 10^(-44.5/20) · 1.4285 ps/mV · 1.2 = 0.41 ps peak to peak, inside its 0.5 ps share, but no row holds this pair at slow_cold. What is left is spread over the clock path to the vreg flop, the flop and xmp18, each a few hundred fs/mV (last column of the table above). Wider converter stages gave little more (1493 and 1455 fs/mV in scratch runs D3_sc and D4_sc) and took the vdd18 figure to 17.4 and 19.2 fs/mV, and half a second stage left the vreg flop without a capture at slow_cold. A further cut needs fewer CMOS stages on vreg between the CML divider and fb, which the stage 3 windows at ss and ff do not leave room for with the present clock delay.

## Start-up

The converter's self-bias now settles with 37 k and 200 fF, about 7 ns, instead of 2 ns. In the divider bench, whose supplies ramp from zero, the first fb edge at ss then comes at another phase of the reference (the first edge after 15 ns at 22.9 ns instead of 17.0 ns, runs a3_ss and a1_ss), and count_ok is 1 at every corner. The loop benches take their starting point from a calibration deck that leaves fb_retime out, so the retimer's nodes are not among those set there, and the loop's start was not run with this change.

## Not run

The loop, model, supply and bypass benches hold fb_retime through circuits/pll.spice (model/loop.py, model/supply_paths.py) and were not run, so the loop's divider delay, its start and the supply-jitter figures still rest on the divider before this change.

## CPU

| Run | CPU (s) |
|---|---|
| divider at slow_cold (sc_base, a1_slow_cold, a2_slow_cold, a3_slow_cold) | 44.7, 44.9, 45.1, 45.0 |
| divider at ss and ss at -40 C (a1_ss, a2_ss, a3_ss) | 88.3, 88.3, 89.3 |
| divider at tt and tt at -40 C (a1_tt, a3_tt) | 95.0, 93.8 |
| divider at ff and ff at -40 C (a1_ff, a3_ff) | 100.5, 96.6 |
| divider at the other crossings (a3_slow_passives_low, a3_fast_hot_low, a3_fast_passives_high) | 44.0, 45.7, 49.5 |
| scratch decks with one group stepped at a time (base_sc, base_ss, A_sc, B_sc, a3_split) | 124 to 134 each |
| scratch decks with the bench's steps (AB_scb, C1_sc to F2_sc, F1_ss, cur_*) | 44 to 48 each |
