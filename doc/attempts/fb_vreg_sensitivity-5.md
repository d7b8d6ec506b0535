# fb_vreg_sensitivity, attempt 5: lower cascode bias for ss and -40 C

The regulator of attempt 3 was run once at the crossing of ss with -40 C and 1.71 V (scratch run of the ldo bench deck, schematic). There v1 sits at 0.77 V, because the gate driver needs 0.94 V of source-gate voltage, and the cascode xmf_cb on ncas (1.60 V) has 17 mV across it. The amplifier then loses the tracking that the cascodes were added for.

| ss, -40 C, 1.71 V (scratch run, schematic) | Old design | Attempt 3 |
|---|---|---|
| psrr_1mhz_db | 37.9 | 34.7 |
| psrr_rail_1mhz_db | 37.7 | 34.5 |
| dropout_v | 0.205 | 0.207 |
| vreg_settle_us | 1.22 | 1.25 |

The dropout exceeds 0.20 V at this crossing in both designs. At ff, 125 C and 1.71 V attempt 3 gives 36.3 and 53.0 dB against 31.6 and 34.1 dB for the old design.

We tried three ways to give the cascodes room at ss and -40 C:

- Both ncas diodes as nfet_01v8_lvt, which lowers ncas by about 0.2 V. Rejection at 1 MHz rose to 42.7 dB at the crossing and to 50.5 dB at ff (48.9 at ss, 48.5 at tt, scratch AC runs), but at ss and 125 C the fast pair kept only 0.15 V, its offset moved when start released ncas, and vreg took 4.2 us to settle (ldo bench, ss, schematic). Holding ncas at vbg during start instead left vreg 45 mV low after 8 us.
- Narrower and longer cascodes (0.42/1 um), which raise their gate-source voltage, left 0.2 V across the cascode at the crossing but put the pair at 64 mV at ss and 125 C.
- ncas one lvt diode (0.42/4 um) above cs, without its capacitor and start switch. The pair and the cascodes then keep 0.16 to 0.25 V each at every corner and at the crossing, where the rejection rose to 42.7 dB (41.4 dB at the rail). But the rejection at the corner rail fell to 41.3 dB at tt and 39.2 dB at ss, and the bench's figure at tt to 44.9 dB (scratch AC runs, schematic), which we put down to the ripple of its PMOS mirror, now unfiltered on ncas.

We dropped all three. With ncas referred to ground, the cascode source stays nearly flat over temperature while cs rises and v1 falls at cold, so the window closes at ss. The bias above cs keeps the window open at every corner, and it needs a quieter current source before it can replace the present one.
