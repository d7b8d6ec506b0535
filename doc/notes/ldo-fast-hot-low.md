# LDO rejection at ff, 125 C and 1.71 V

The regulator rejects supply ripple at 1 MHz mostly by cancellation. The replica xmd_rep sees the pass's drain ripple through its cascode, so the gate moves with vdd18 by just the amount that cancels the pass's Early current, and the loop's 20 dB or so at 1 MHz removes the rest. The cancellation holds only while the replica's gds/gm equals the pass's, and while the sink current that sets the replica's bias is quiet. Each microampere per volt of sink ripple is multiplied by the mirror ratio of about 100 at the pass.

At fast_hot_low the bench's figure was 34.3 dB (psrr_1mhz_db, 1.69 V in, vreg 1.40 V, 5 mA), against the 42 dB of the feedback path's share.

## Cause

We held vreg with 1 F in a scratch AC copy of the ldo deck and read the ripple current of the pass per volt of vdd18 (open-loop residual, schematic). At fast_hot_low the replica overcancelled by half of the pass's own Early current, so the residual was negative and the largest of any corner.

- The replica sat 78 mV above vreg, so it had 0.21 V across it where the pass had 0.29 V. Its vdsat rises from 0.15 V at -40 C to 0.20 V at 125 C, so at 125 C it worked 5 mV from the edge of saturation, and its gds/gm was 2.1 times the pass's. At ss and -40 C, with 60 mV of margin, it was 1.16 times. Every corner balanced this tuned overcancellation against the sink ripple, and a single rb width cannot hold the balance over temperature.
- The replica was one 12 um finger, which falls in another width bin of the kit's models than the pass's 5 um fingers. The ratio of the two gds/gm values moved with the process corner as well, from 1.16 at ss and -40 C to 1.66 at ff and -40 C, with similar margin.
- The bias mirror (xmb_diode and xmb_cas, 2/8 um) ran at 0.4 to 0.7 V of overdrive, and xmb_cas has only 0.35 to 0.41 V across it, so it was in triode at tt and at 125 C. Its drain conductance put 25 % of the supply ripple on ncas at 125 C (2.4 % at -40 C). Through the cascoded pair this reached vref and v1, and from there the sink current.

| Open loop, before (scratch AC, schematic) | tt | ss | ff | ss, -40 C | fast_hot_low |
|---|---|---|---|---|---|
| Replica margin above vdsat (mV) | 44 | 11 | 63 | 60 | 5.5 |
| Replica gds/gm over the pass's | 1.40 | 1.61 | 1.66 | 1.16 | 2.12 |
| Residual ripple current (mS) | 0.65 | -0.38 | 0.19 | 1.68 | -2.02 |
| ncas ripple (V/V) | 0.108 | 0.242 | 0.035 | 0.024 | 0.255 |

## Fix

The replica now shares the pass's operating point and model bin, and the two sources of sink ripple that moved with temperature are reduced.

- xmd_rep is 10/0.18 um in two 5 um fingers (1:100 of the pass).
- xmd_rcas and xmd_rb are pfet_01v8_lvt at 1 um length, 42 um and 6.5 um wide, near the same current density. rep then sits 14 to 23 mV above vreg at every corner, so the replica keeps 51 mV or more of margin. The lvt devices are needed for headroom, because with regular devices rb was already down at 83 mV at ss and -40 C, where xmd_rbs was in triode.
- xmb_diode and xmb_cas are 8/8 um. At fast_hot_low xmb_cas now has 13 mV of margin above its vdsat, and its drain conductance is 0.81 uS against 2.1 uS. xmd_bleed is 1.68/4 um, so its current is unchanged.
- xmd_cas is 16/1 um. With the new mirror in place, the driver's ripple current as the sink sees it falls from 8.4 to 3.3 uA/V at fast_hot_low.

| Open loop, after (scratch AC, schematic) | tt | ss | ff | ss, -40 C | fast_hot_low |
|---|---|---|---|---|---|
| Replica margin above vdsat (mV) | 89 | 51 | 117 | 114 | 52 |
| Replica gds/gm over the pass's | 1.06 | 1.14 | 1.04 | 1.03 | 1.14 |
| Residual ripple current (mS) | 0.88 | 0.46 | 1.32 | 1.46 | 0.54 |
| ncas ripple (V/V) | 0.017 | 0.074 | 0.008 | 0.008 | 0.110 |

The residual is now an undercancellation of the same sign at every corner. It comes from 8 to 15 uA/V of sink ripple, more than half of it the drain conductance of xmd_sink, whose drain is the gate node and follows vdd18.

## Figures

Bench figures are from `signoff sim` on the schematic: build/runs/base_* before and build/runs/a1_* after, at tt, ss (with its -40 C rows) and ff in signoff/pll.toml, and at the crossings in benches/crossings.toml. The before figures at slow_passives_low and fast_passives_high are those of the crossings pass in `crossings.md`.

| ldo bench | tt | ss | ff | ss, -40 C | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|
| psrr_1mhz_db before | 48.90 | 49.20 | 60.01 | 44.19 | 34.34 | 52.85 | 60.89 |
| psrr_1mhz_db after | 46.11 | 47.29 | 44.88 | 44.49 | 45.78 | 43.82 | 45.73 |
| psrr_rail_1mhz_db before | 42.88 | 40.15 | 50.27 | 42.42 | 54.93 | | |
| psrr_rail_1mhz_db after | 46.19 | 44.80 | 46.17 | 45.20 | 43.29 | 42.28 | 47.02 |
| dropout_v before | 0.0472 | 0.0809 | 0.1108 | 0.1905 | 0.1111 | 0.0667 | 0.0940 |
| dropout_v after | 0.0500 | 0.0841 | 0.1121 | 0.1912 | 0.1241 | 0.0707 | 0.0956 |
| noise_100khz_nv before, after | 154.8, 156.6 | 153.2, 155.8 | 167.7, 169.6 | 119.0, 121.1 | 204.0, 203.1 | | |
| load_reg_mv before, after | 1.35, 1.27 | 17.3, 5.9 | 0.87, 0.84 | 1.06, 1.03 | 431, 427 | | |

| startup bench, settle_us (at most 3.0) | tt | ss | ff | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| Before | 2.181 | 2.549 | 1.827 | 1.309 | 1.687 | 2.842 |
| After | 2.160 | 2.544 | 1.713 | 1.409 | 1.719 | 2.775 |

At ss and -40 C the startup bench still finds no settling time, before and after. At the end of its run vreg is 15.2 mV outside its band after the change against 19.0 mV before, and the high, bank and low taps are 3 to 4 mV closer to theirs.

Away from the bench's load the rejection is also more even (scratch AC runs of the ldo deck, schematic). Over 2, 5 and 8 mA at 1.69 V in, and 1 and 5 mA at the corner rail, the worst figure at the three row corners and four crossings is 38.0 dB (fast_hot_low, corner rail, 1 mA) against 26.6 dB before (fast_hot_low, 8 mA).

Phase margin with the loop opened at the tap, at the corner rail, over 0, 1, 5 and 8 mA (scratch AC runs, schematic) is at least 48 degrees at tt, ss and ff, and 42.8 degrees at fast_passives_high and 8 mA. At fast_hot_low and zero load vreg is at the rail, so no crossover can be read there. Before it was 45.5 degrees at ff and 8 mA, 32.1 at ss, -40 C and 8 mA, and 36.6 at fast_passives_high and 8 mA.

## Open

- The residual sink ripple limits the bench's figure to 44 to 47 dB. A cascode on xmd_sink with an ideal 1.0 V gate bias took it to 49.5 to 53 dB at tt, ss, ff, ss at -40 C and fast_hot_low (scratch AC runs, schematic, rb at 6 um). It needs its own bias branch, and it would raise the lowest gate voltage by one saturation voltage where the dropout at ss and -40 C has 9 mV to spare.
- The rejection at ff falls from 60.0 to 44.9 dB and at the ff rail from 50.3 to 46.2 dB, because ff no longer sits at the peak of a tuned cancellation.
- Dropout at fast_hot_low rose from 0.111 to 0.124 V, and at ss and -40 C it is 0.191 V against 0.20 V.
- At slow_passives_low xmb_cas is still 20 mV into triode (1.55 uS).
- The wider mirror raises nb1, so xmd_in has less headroom. At 8 mA it is just below its saturation voltage at ss (93 against 101 mV) and at ss and -40 C (60 against 72 mV), which lowers the loop gain there (scratch operating points, schematic). A 6/8 um mirror leaves 13 mV at -40 C, for 0.7 dB less at slow_passives_low.
- At ff, 125 C and zero load, vreg still goes to the rail (load_reg_mv 427 mV).
