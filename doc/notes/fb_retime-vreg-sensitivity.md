# Feedback edge sensitivity to vreg

The retimed feedback edge at the phase detector moved 1434 fs per mV of vreg at tt, 1660 at ss and 1300 at ff (divider bench, fb_sens_vreg_fs_mv, schematic). With 32 dB of regulator rejection at 1 MHz, 20 mV on vdd18 leaves 0.50 mV on vreg, so this path alone gave about 2 ps peak to peak through the loop (|H| of 1.2), against a share of 0.5 ps of the 4 ps supply jitter budget.

## Cause

We timed every node between the oscillator and fb_in before and after the 20 mV vreg step of the divider bench (scratch copy of the bench with extra measures, tt, schematic). No single stage dominates. Every CMOS stage on vreg slows by 0.14 to 0.19 % per mV, and about 850 ps of the path runs on vreg.

| Stage (tt, before the repairs) | Delay (ps) | vreg (fs/mV) |
|---|---|---|
| oscillator to CML /2 output (q_p, q_n) | 49 | -25 |
| AC-coupled converter to cp | 200 | -274 |
| cp to ck5, three inverters | 148 | -312 |
| flop clock buffer (ckb, ckd) | 92 | -158 |
| flop clock to q3 | 107 | -204 |
| q3 to ga | 67 | -138 |
| ga to fb (xmp18 from vreg) | 118 | -221 |
| fb to fb_in (phase detector input on vdd18) | 112 | -104 |
| Sum | 893 | -1434 |

The CML divider moves little because its delay is set by its load resistors and tail current. The phase detector input sits on vdd18, but the slope of the fb edge it receives comes from vreg through xmp18, so it adds its share too. Regular PMOS devices have little overdrive at 1.35 V, and the edges they drive move about twice as much per mV as those of lvt NMOS devices.

## Repair

The path was cut in two steps and the regulator's rejection was raised at its cause:

- The converter's second stage is twice as wide, the ga pull-down is nfet_01v8_lvt at 2 um, and xmp18 is 6 um wide.
- Every pull-up on the capture edge of the vreg flop is pfet_01v8_lvt, and the converter's first stage is twice as wide.
- In the regulator, the replica cascode follows vreg over load and corner, and the fast amplifier and the integrator sink are cascoded, so the gate driver no longer carries supply ripple. The details are in the note on LDO ripple rejection.

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| fb_sens_vreg_fs_mv (divider bench) | 1108 | 1264 | 944 |
| fb_sens_vdd18_fs_mv (divider bench) | 12.65 | 15.3 | 10.25 |
| count_ok (divider bench) | 1 | 1 | 1 |
| setup3_ps, hold3_ps (divider bench) | 299, 168 | 249, 219 | 331, 144 |
| psrr_1mhz_db (ldo bench, 1.69 V in, vreg 1.40 V) | 48.2 | 49.9 | 43.0 |
| psrr_rail_1mhz_db (ldo bench, corner rail, vreg 1.35 V) | 42.4 | 41.6 | 47.4 |

## Jitter from this path

A movement S of the edge per mV of vreg and a rejection P give 2 · 20 mV · 10^(-P/20) · S · 1.2 peak to peak for 20 mV of 1 MHz ripple on vdd18. From the schematic figures above:

| Jitter from fb through vreg (ps) | tt | ss | ff |
|---|---|---|---|
| At the rejection of psrr_1mhz_db | 0.21 | 0.19 | 0.32 |
| At the rejection of psrr_rail_1mhz_db | 0.40 | 0.51 | 0.19 |
| Before the repairs (34.2, 32.0 and 35.2 dB) | 1.34 | 2.0 | 1.08 |

The path holds its 0.5 ps share at the bench's rejection point at every corner, and at the corner rail everywhere except ss, which is 2 % over. The 400 fs/mV limit of the fb_vreg_sensitivity row assumes 32 dB and is not met. The equivalent pair of limits is a rejection of at least 42 dB at 1 MHz (psrr_1mhz_db) with at most 1300 fs/mV (fb_sens_vreg_fs_mv), because 2 · 20 mV · 10^(-42/20) · 1.3 ps/mV · 1.2 is 0.50 ps. The pair is met with 1.0 dB to spare at ff and 36 fs/mV to spare at ss.

The regulator's gain also lowers the oscillator's pushing share. At 13.4 MHz/V of pushing from vreg it falls from 0.34 MHz/V at 32 dB to 0.05, 0.04 and 0.09 MHz/V at tt, ss and ff.

## What did not work

- Clocking the vreg flop straight from cp and cn broke hold3 at ff (28 ps), and data delay that restored it left setup3 at 110 to 150 ps at ss.
- Starting the fb pulse from the cp edge gave 1033 fs/mV and 35 fs/mV of vdd18 at tt.
- An lvt q3 pull-up in the vreg flop and a wider xmp18 each took fb_sens_vdd18 above 20 fs/mV at ss.
- A regulator replica cascode tuned to cancel at the bench's 5 mA gave 49 to 56 dB there, but 27.5 dB at 8 mA and ss.

Two other levers were ruled out by arithmetic. A stage whose delay rises with vreg as C·V/I, from a current that does not follow vreg, grows by only 0.074 % per mV, so it would need 1.5 to 1.7 ns of delay to cancel 1.1 to 1.3 ps/mV. A quiet rail for the retimer alone can only be referenced to a filtered vreg, since the block has no bias port, and a filter with 12 dB at 1 MHz settles in more than 3 us, which the start-up sequence and the transistor benches do not allow.

## Open

fb_sens_vreg_fs_mv stays three times the 400 fs/mV row. The stages left at ss are the flop's clock to q3 (-266 fs/mV), the converter (-170), cp to ck3 (-227), ga to fb (-202) and fb to fb_in (-150), from a scratch copy of the divider bench before the wider converter stage. The rejection at the corner rail is lowest at ss (41.6 dB), and at ss and 8 mA it is 32.3 dB. The cascodes in the regulator took its phase margin at ff and 8 mA from 47 to 42 degrees, and at the crossing of ss with -40 C they run out of headroom, where the rejection is 34.7 dB against 37.9 dB before.
