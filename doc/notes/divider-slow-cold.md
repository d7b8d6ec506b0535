# Feedback divider at slow and cold

At ss devices, -40 C and 1.71 V with high resistors and capacitors, a regular PMOS has a threshold near 0.92 V. On vdd18 that leaves a self-biased inverter almost no overdrive, and on vreg (1.35 V) it leaves about 0.4 V. The divider chain had a regular PMOS in a critical place on each rail, so it gave no fb edge at this corner and the loop could not lock there. The chain works at tt, ss and ff. All figures below are from the schematic (the divider's blocks have no layout) and come from the divider bench, either through `signoff sim` or from a scratch copy of its deck with waveforms written out. Scratch runs are named as such. They run ngspice without the compatibility mode that signoff sets, and differ from signoff's figures by up to 0.6 fs/mV of vdd18 and 2 fs/mV of vreg.

## Cause

There were three faults in series.

- The self-biased first stage of cml_to_cmos trips at 0.77 V, where its regular PMOS is at threshold. It swung only 0.43 to 1.10 V, the cross-coupled second stage stayed latched, and clk2g stayed at 0 V. This is described in `crossings-slow-cold.md`.
- In the vreg flop (fb_retime_dff_low), the first clock inverter pulls ckb up through a regular PMOS (xmp1). ckb reached only 0.96 V, so the master never opened.
- With both of these repaired (scratch run fixA), fb had an edge every 8 ns, but the 20 mV vreg step moved it by 146 ps and count_ok read 0. The master of the vreg flop is open while ckd is low, and at this corner that was only 130 ps of the 500 ps cycle, because ck4 rises through a regular PMOS (xmp19) and so ck5 falls late. In that time the master's pass gate (an lvt NMOS and a regular PMOS) brought m1 only to 1.05 V. m2 then stalled near 0.33 V against the charge of s1 when the slave opened, and the slave and the q3 pull-up ran slowly and moved strongly with vreg.

| Stage delay, scratch fixA, slow_cold (ps) | Before the vreg step | After the 20 mV vreg step |
|---|---|---|
| ckd to s1 | 96.7 | 48.2 |
| s1 to q3 | 182.0 | 119.3 |
| vco to fb_in, whole chain | 1510.3 | 1367.8 |

## Fix

Every PMOS that was near threshold at this corner is now pfet_01v8_lvt at L = 0.35 um, which gives about the current of the regular device at L = 0.15 um at tt.

| Cell and device | Was | Now | Purpose |
|---|---|---|---|
| cml_to_cmos xmp1, xmp2 | pfet_01v8 2/0.15 | pfet_01v8_lvt 2/0.35 | first stage swings at slow and cold |
| cml_to_cmos xmn1, xmn2 | nfet_01v8 1/0.15 | nfet_01v8_lvt 1/0.15 | keeps the trip point central (clk2g duty) |
| fb_retime xmp19 | pfet_01v8 2/0.15 | pfet_01v8_lvt 2/0.35 | ck4 rises in time, so the master opens earlier |
| fb_retime_dff_low xmp1 | pfet_01v8 2/0.15 | pfet_01v8_lvt 2/0.35 | ckb reaches vreg |
| fb_retime_dff_low xmp3 | pfet_01v8 1.68/0.15 | pfet_01v8_lvt 1.68/0.35 | m1 reaches vreg while the master is open |

With these changes the master is open for 170 to 240 ps over the corners (scratch fixC at tt, ss, ff and slow and cold), and at slow and cold m1 is at about 1.40 V or more at every capture edge that takes a high. The q3 pull-up (xmp8 of the flop) stays regular, because an lvt device there pushed fb_sens_vdd18 over 20 fs/mV at ss (`fb_retime-phase-detector-input.md`). It became lvt later, together with the level shifter's pull-down, to cut the sensitivities at slow and cold (`fb_retime-slow-cold-sensitivity.md`). No node was renamed. The retimer's flops still hold m1, m2 and s1 with the same meaning, and q1, q2 and q3 are unchanged, so the initial conditions and the q3 probe of model/loop.py still apply.

We chose the smaller converter stage. An lvt first stage at 4/0.35 and 2/0.15 (scratch fixB) also worked, but it brought the data at the vreg flop about 17 ps earlier at tt and cut hold3 to 86 ps (run fixB_tt). An lvt PMOS alone with the regular NMOS (scratch fixE) worked too, but it put the clk2g duty at 54.7 % at slow and cold. Two attempts to win back hold3 did little. A half-width xmp3 (scratch fixD) gave 5 ps at ff and raised the slow-cold vreg figure to 2175 fs/mV. A third-width xmn10 (scratch fixG) gave 6 ps.

## Bench

A failed measure keeps its old value in ngspice, so the bench printed count_ok = 1 with no fb edge at all. Each time that count_ok uses (tref1, tref2, tprev, every tnext) is now cleared to -1 before its measure, and a time still negative afterwards sets count_ok to 0. The supply sensitivities, the clk2g duty and the retime windows are printed only when every measure that they use found its edge. signoff also reports a run as void when such a measure fails, so at slow and cold the chain as drawn now fails the new row as not measured (run base2_ss) instead of passing it.

The bench also prints div_delay_ps. It is read as model/loop.py reads the divider delay: from the rising oscillator edge before the CML /2 edge before the rising q3 that launches fb, to fb at half of vdd18, for the fb edge after 60 ns.

The own row divider_count_slow_cold holds count_ok at 1 at ss with -40 C. In a sign-off run it adds one run of the divider bench at ss, about 57 s of CPU (final_sscold). Under `signoff sim --corner tt` or `--corner ff`, the row's temperature is applied at that corner as well, so the bench then runs twice.

## Figures

The runs before the fix are on the circuits of commit d15059d with the new bench. The runs after are on commit 58a216a.

| Figure (divider bench, schematic) | Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| fb_sens_vdd18_fs_mv | at most 20 | 12.65 | 10.45 | 15.3 | 17.45 | 10.25 | 9.0 |
| fb_sens_vreg_fs_mv | at most 1300 | 1108 | 1141 | 1264 | 1262 | 944 | 991 |
| count_ok | | 1 | 1 | 1 | 1 | 1 | 1 |
| div_delay_ps | | 580 | 628 | 738 | 790 | 442 | 482 |
| setup3_ps | | 299 | 365 | 249 | 306 | 331 | 385 |
| hold3_ps | | 168 | 103 | 219 | 162 | 144 | 91 |
| clk2g_duty_pct | | 50.3 | 50.4 | 51.1 | 50.3 | 50.2 | 50.8 |
| div_ma | | 0.503 | 0.503 | 0.436 | 0.436 | 0.567 | 0.567 |

Runs: base_tt, base2_ss and base2_ff before, and final_tt, final_ss and final_ff after, each `signoff sim signoff/pll.toml divider --corner X`.

At slow and cold (the ss_temp_-40 run of base2_ss and of final_ss):

| Figure (divider bench, schematic) | Before | After |
|---|---|---|
| fb edges | none after 15 ns | every 8.000 ns up to the vreg step |
| count_ok | not measured (void run), 0 printed | 1 |
| fb_sens_vdd18_fs_mv | not measured | 28.45 |
| fb_sens_vreg_fs_mv | not measured | 1974.5 |
| div_delay_ps | not measured | 782 |
| setup3_ps, hold3_ps | not measured | 285, 167 |
| clk2g_duty_pct | no clock | 51.3 |

No row judges the supply sensitivities at slow and cold, and both were above the limits that hold at tt, ss and ff. They are now 13.2 and 1658.9 fs/mV (`fb_retime-slow-cold-sensitivity.md`). With the 34.7 dB of regulator rejection measured at this crossing (`crossings.md`), 1974.5 fs/mV of vreg would give about 1.7 ps peak to peak for 20 mV of 1 MHz ripple on vdd18, against the 0.5 ps share of this path. The extra deck at tt and -40 C gave 16.6 and 1327.1 fs/mV after the fix (final_tt), against 23.25 and 1437.8 fs/mV before it (base_tt_cold), with count_ok = 1 in both.

The divider delay is 40 to 52 ps longer at tt, ss and ff. The L = 0.35 um gates of xmp19, xmp1 and xmp3 load the capture clock (ck3, ck5 and ckd) and move the capture edge of the vreg flop later, by 31 to 38 ps at ff (scratch fixC against the same deck on the old circuits). The data at that flop also arrives about 15 ps earlier there, so hold3 fell by about 50 ps. The windows are not margins net of the flop's own hold time, which was not characterised. The loop model reads its divider delay from its own transistor run, so it takes the new value when the loop bench runs again. That bench was not run for this change.

## Other crossings

The other three crossings of `crossings.md` were run once on the new divider, with `signoff sim benches/crossings.toml divider --corner X`. The figures before are those of `crossings.md`.

| Figure (divider bench, schematic) | slow_passives_low before | after | fast_hot_low before | after | fast_passives_high before | after |
|---|---|---|---|---|---|---|
| count_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| fb_sens_vdd18_fs_mv | 18.7 | 19.2 | 12.5 | 10.75 | 11.3 | 9.75 |
| fb_sens_vreg_fs_mv | 1280 | 1274 | 758 | 801 | 943 | 990 |
| hold3_ps (smallest window) | 219 | 161 | 145 | 129 | 144 | 91 |

Runs: final_slow_passives_low, final_fast_hot_low and final_fast_passives_high.

## Not run

- The loop, model and supply benches were not run again, so the supply-jitter and phase-margin figures still rest on the divider as it was before.
- The extracted netlist was not involved, because the divider has no layout.

## CPU

| Run | CPU (s) |
|---|---|
| divider, tt (base_tt) | 58.4 |
| divider, ss and ss at -40 C (base2_ss) | 103.1 |
| divider, ff and ff at -40 C, the same point (base2_ff) | 119.5 |
| divider, tt and tt at -40 C (final_tt) | 148.3 |
| divider, ss and ss at -40 C (final_ss) | 97.6 |
| divider, ff and ff at -40 C, the same point (final_ff) | 106.8 |
| divider, ss at -40 C (final_sscold) | 57.1 |
| divider, tt at -40 C (base_tt_cold) | 53.7 |
| divider, slow_passives_low, fast_hot_low, fast_passives_high | 48.2, 49.0, 51.9 |
| scratch decks fixA to fixG, one each | 46 to 64 |
