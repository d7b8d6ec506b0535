# fb_vreg_sensitivity, attempt 3: replica that follows vreg over load, cascoded amplifier

This attempt takes the regulator's rejection at 1 MHz up at its cause, the pass device's Early current, without tuning it to one load.

- The replica cascode xmd_rcas (10.5/0.5 um) has its gate one PMOS diode below vreg, and that diode (xmd_rb) carries one unit of the xmd_sink current (xmd_rbs). The cascode and the diode then keep a fixed ratio of current density, so rep follows vreg over load and corner.
- The fast amplifier's pair and the integrator sink are cascoded by nfet_01v8_lvt devices (xmf_ca, xmf_cb, xmi_cas) on ncas, a two-diode bias with its own 5 pF. With the loop opened at the tap and vreg held at ss, v1 followed vdd18 at 0.980 without the cascodes and at 0.995 with them, and the ripple on n3 fell from 2.6 % to 1.2 % of the input ripple (scratch AC run, 1.69 V in, 5 mA, schematic).
- Start pulls ncas to vdd18 (xsw_ncas). Without it the 1.4 uA bias took about 4 us to charge the 5 pF, vreg was still at 0.56 V when start fell at ss and then overshot to 1.69 V.

| ldo bench, schematic | tt | ss | ff |
|---|---|---|---|
| psrr_1mhz_db before | 34.2 | 32.0 | 35.2 |
| psrr_1mhz_db after | 48.2 | 49.9 | 43.0 |
| psrr_rail_1mhz_db after (corner rail, vreg at 1.35 V) | 42.4 | 41.6 | 47.4 |
| dropout_v before, after | 0.070, 0.065 | 0.098, 0.087 | 0.136, 0.135 |
| vreg_settle_us before, after | 1.97, 2.01 | 2.64, 2.66 | 1.40, 1.44 |
| vreg_step_mv before, after | 6.2, 6.9 | 7.4, 8.4 | 7.6, 8.1 |
| iq_ua before, after | 58.5, 59.8 | 42.9, 44.2 | 73.7, 75.0 |

Noise at 100 kHz and 1 MHz did not move (139, 139 and 151 nV/rtHz, and 51, 64 and 43 nV/rtHz). The cascodes raise the fast amplifier's gain a little, so the crossover moves up by up to 8 % and the phase margin drops by 2 to 5 degrees (scratch AC runs with the loop opened at the tap, corner rail):

| Phase margin (degrees), 0 / 1 / 5 / 8 mA | tt | ss | ff |
|---|---|---|---|
| Before | 60 / 75 / 60 / 50 | 75 / 78 / 65 / 56 | 60 / 78 / 57 / 47 |
| After | 55 / 74 / 58 / 47 | 75 / 76 / 63 / 52 | 56 / 73 / 53 / 42 |

A v1 resistor of 30 k instead of 34 k restores the old margins (57, 75, 62 and 52 degrees at tt, 58, 75, 57 and 47 at ff) but costs 0.5 to 1.3 dB of rejection (ldo bench at ss: 48.6 and 40.7 dB, at ff: 43.0 and 46.8 dB). We kept 34 k, because 42 degrees at ff and full load is still a stable loop and the rejection is what this repair is for.

Away from the bench's own point the gain is smaller but holds everywhere (scratch AC runs of the ldo bench deck, schematic, 1 MHz):

| Condition | tt | ss | ff |
|---|---|---|---|
| 1.69 V in, vreg 1.40 V, 2 mA | 42.1 | 40.4 | 48.1 |
| 1.69 V in, vreg 1.40 V, 8 mA | 42.1 | 32.3 | 50.8 |
| Corner rail, vreg 1.35 V, 1 mA | 42.2 | 38.8 | 57.1 |

The old design gave 31 to 34 dB in the same runs at ss. The diode width sets where the residual cancellation peaks. We took 1.7 um, because 1.5 um gave 42.2 dB at ff and 2.0 um gave 39.7 dB at ss.

A longer gate driver (xmd_in at 32/0.3 um instead of 16/0.15 um), which halves its drain conductance, raised the rejection at the ss rail to 45.1 dB but lowered the bench's figure to 36.8 dB at tt and 31.8 dB at ff (scratch AC runs), so we left xmd_in as it was.

At the crossing of ss with -40 C the cascodes run out of headroom and the rejection falls to 34.7 dB, below the old design's 37.9 dB (attempt 5).

We kept it. With the retimer of attempt 4, the feedback path gives 0.21, 0.19 and 0.32 ps peak to peak at tt, ss and ff for 20 mV of 1 MHz ripple at the bench's point (2 · 20 mV · 10^(-P/20) · S · 1.2), and 0.40, 0.51 and 0.19 ps at the corner rail.
