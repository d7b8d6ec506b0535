# fb_sensitivity_slow_cold, attempt 2: wider converter first stage and larger coupling capacitors

After attempt 1 the vreg figure at slow_cold was 1658.9 fs/mV (run a1_slow_cold, schematic). The converter at the front of fb_retime carries most of what slow_cold adds to the figure of ss. In the scratch runs base_sc and base_ss of attempt 1 the converter's first and second stages together gave -337 fs/mV at slow_cold and -110 fs/mV at ss, and the swing of the CML divider (its own vreg, which sets its tail current) added -187 and -57 fs/mV through the converter, while the CML stage's own delay moved by less than 0.3 ps. At slow_cold bp swings only from 0.37 to 0.99 V and cp from 0.05 to 1.18 V (base_sc), against 0.31 to 1.09 V and 0.04 to 1.28 V at ss (base_ss). The self-biased first stage sits near the thresholds of both of its devices there, so its edges and the next stage's are slow, and their delays follow vreg and the input swing.

## Change

On top of attempt 1:

| Cell and device | Was | Now |
|---|---|---|
| fb_retime xcp, xcn | cap_mim_m3_1 5 x 5 um (50 fF) | 10 x 10 um (200 fF) |
| fb_retime xmp2, xmp3 | pfet_01v8_lvt 4/0.35 | pfet_01v8_lvt 6/0.35 |
| fb_retime xmn2, xmn3 | nfet_01v8_lvt 2/0.15 | nfet_01v8_lvt 3/0.15 |

## Scratch runs at slow_cold

The variants were compared in scratch copies of the divider deck that step vdd18 at 76 ns and vreg at 92 ns as the bench does (build/fbsc, with the compatibility mode that signoff sets, schematic). On the circuits of attempt 1 this deck gave 13.8 and 1658.6 fs/mV (run AB_scb), against 13.2 and 1658.9 fs/mV from `signoff sim`.

| Variant on attempt 1 (run) | fb_sens_vdd18_fs_mv | fb_sens_vreg_fs_mv |
|---|---|---|
| none (AB_scb) | 13.8 | 1658.6 |
| coupling 7 x 7 um (C1_sc) | 14.3 | 1623.4 |
| coupling 10 x 10 um (D1_sc) | 14.8 | 1605.0 |
| first stage 1.5 times wider (E1_sc) | 14.2 | 1567.9 |
| first stage 1.5 times, coupling 7 x 7 um (E2_sc) | 14.4 | 1528.4 |
| first stage 1.5 times, coupling 10 x 10 um (D2_sc) | 15.1 | 1507.2 |
| first stage twice as wide, coupling 10 x 10 um (D3_sc) | 17.4 | 1493.3 |
| as D3, second stage 1.5 times wider (D4_sc) | 19.2 | 1455.5 |
| second stage half as wide (C2_sc) | no fb edge from 3 to 98 ns | |

Half a second stage left the vreg flop without a capture until the vreg step, so the stage 3 window is short at this corner when the clock path is slowed. We took D2, because the wider stages of D3 and D4 gave little more and brought vdd18 close to 20 fs/mV.

## Divider bench, schematic

| Figure (row) | ss, attempt 1 (a1_ss) | ss (a2_ss) | slow_cold, attempt 1 (a1_slow_cold) | slow_cold (a2_slow_cold) |
|---|---|---|---|---|
| fb_sens_vdd18_fs_mv (at most 20) | 16.25 | 16.9 | 13.2 | 15.0 |
| fb_sens_vreg_fs_mv (at most 1300) | 1250.8 | 1258.6 | 1658.9 | 1508.2 |
| count_ok (1) | 1 | 1 | 1 | 1 |
| div_delay_ps | 815.1 | 801.1 | 740.9 | 722.4 |
| setup3_ps | 306.3 | 289.5 | 285.5 | 267.9 |
| hold3_ps | 161.7 | 178.8 | 167.5 | 185.7 |

The runs are `signoff sim signoff/pll.toml divider --corner ss` and `signoff sim benches/crossings.toml divider --corner slow_cold`. The divider bench was not run at tt and ff for this attempt, because attempt 3 followed on top of it.

The change cut the vreg figure at slow_cold by 9 % and left it 16 % above 1300 fs/mV. At ss it gained nothing. We went on to the second stage in attempt 3 on top of it. Both were withdrawn afterwards (attempt 3), and the circuit is that of attempt 1.
