# fb_sensitivity_slow_cold, attempt 1: low-threshold q3 pull-up and level shifter pull-down

At slow_cold the divider bench gave 28.45 fs/mV of vdd18 and 1974.5 fs/mV of vreg (run sc_base, `signoff sim benches/crossings.toml divider --corner slow_cold`, schematic). We found the stages that carry it in scratch copies of the divider deck (build/fbsc, schematic). Each copy gives every supply group its own source and steps the groups one after another by 20 mV, 16 ns apart, so each group is read from the same pair of fb edges as the bench reads its two steps. The sums agree with the bench within 0.3 % for vreg and within 3.4 fs/mV for vdd18.

| Supply group (fs/mV of fb less ref) | slow_cold (base_sc) | ss (base_ss) |
|---|---|---|
| cml_div2 on vreg | -187.0 | -57.4 |
| converter first stage (xmp2, xmp3) | -613.4 | -340.0 |
| converter second stage and keepers (xmp4 to xmp7) | +276.1 | +230.0 |
| ck3 inverter and dummy (xmp8, xmp9) | -251.5 | -280.0 |
| ck4 and ck5 (xmp19, xmp20) | -161.6 | -158.6 |
| vreg flop clock buffer | -128.9 | -91.9 |
| vreg flop master and slave | -595.1 | -291.3 |
| pulse delay, d3 inverter | 0.1 | -23.8 |
| xmp18 source | -305.0 | -252.8 |
| Sum on vreg | -1966.2 | -1265.8 |
| vdd18 chain before the vreg flop | +1.2 | -0.2 |
| ga pull-ups (xmp16, xmp17) | +24.2 | +23.2 |
| level shifter and xmp12 | -0.6 | -12.1 |
| n-well of xmp18 | +4.4 | -1.5 |
| phase detector | +2.5 | +3.9 |
| Sum on vdd18 | +31.8 | +13.3 |

Two things change between ss and slow_cold. On vdd18 the ga pull-ups give the same +24 fs/mV at both, but the share of xmp12 that balances it at ss (-12.1) is gone at slow_cold. xmp12 is switched by x, which the level shifter pulls down through a regular NMOS (xmn11) with a vreg-level gate, and at -40 C that happens only after fb has crossed the phase detector's threshold. On vreg the flop's master and slave double, mostly through the regular q3 pull-up (xmp8 of fb_retime_dff_low), which has about 0.43 V of overdrive at ss, -40 C and 1.35 V.

## Change

| Cell and device | Was | Now |
|---|---|---|
| fb_retime xmn11 | nfet_01v8 0.5/0.15 | nfet_01v8_lvt 0.5/0.15 |
| fb_retime_dff_low xmp8 | pfet_01v8 2/0.15 | pfet_01v8_lvt 2/0.35 |

Each was first tried alone in the scratch deck at slow_cold (schematic). The lvt xmn11 (run A_sc) gave -8.5 fs/mV from the level shifter and 24.7 fs/mV in all on vdd18. The lvt xmp8 (run B_sc) took the flop's master and slave from -595 to -272 fs/mV and the vreg sum to -1666, and vdd18 to 24.7 fs/mV as well.

## Divider bench, schematic

"Before" at tt, ss and ff is `divider-slow-cold.md` (runs final_tt, final_ss and final_ff, commit 58a216a, on the same circuits as this tree before the change). "Before" at slow_cold is run sc_base. "After" is `signoff sim signoff/pll.toml divider --corner X` (runs a1_tt, a1_ss, a1_ff) and `signoff sim benches/crossings.toml divider --corner slow_cold` (run a1_slow_cold).

| Figure (row) | tt before | tt after | ss before | ss after | ff before | ff after | slow_cold before | slow_cold after |
|---|---|---|---|---|---|---|---|---|
| fb_sens_vdd18_fs_mv (at most 20) | 10.45 | 5.55 | 17.45 | 16.25 | 9.0 | 1.25 | 28.45 | 13.2 |
| fb_sens_vreg_fs_mv (at most 1300) | 1141 | 1065 | 1262 | 1250.8 | 991 | 867.9 | 1974.5 | 1658.9 |
| count_ok (1) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div_delay_ps | 628 | 627.5 | 790 | 815.1 | 482 | 463.3 | 782.4 | 740.9 |
| setup3_ps | 365 | 365.2 | 306 | 306.3 | 385 | 384.6 | 285.4 | 285.5 |
| hold3_ps | 103 | 103.0 | 162 | 161.7 | 91 | 91.4 | 167.5 | 167.5 |
| clk2g_duty_pct | 50.4 | 50.4 | 50.3 | 50.3 | 50.8 | 50.8 | 51.3 | 51.3 |

The windows of stages 1 and 2 are those of `fb_retime-stage-timing.md` within 0.5 ps at tt, ss and ff, and the same as in sc_base at slow_cold. divider_count_slow_cold is met (count_ok = 1 at ss and -40 C in a1_ss). The run at tt and -40 C that the same row adds under `--corner tt` gave 6.45 and 1126.4 fs/mV (a1_tt). The vreg flop's windows do not move, because they are read at its data and clock pins, and the change only touches what follows the slave.

The figure of vdd18 at slow_cold now meets the 20 fs/mV of the rows at tt, ss and ff. The figure of vreg is 28 % above 1300 fs/mV.

We kept it.
