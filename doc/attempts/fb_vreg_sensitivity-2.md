# fb_vreg_sensitivity, attempt 2: replica cascode set from a fixed diode

The regulator's residual ripple at 1 MHz came almost all from the Early effect of the pass device, which the replica did not cancel. With the loop opened at the tap and vreg held, the pass carried 3.4 mS of ripple current at ss, and 3.3 mS of it was its own output conductance (1.69 V in, 5 mA, vreg at 1.40 V, scratch AC run of the ldo bench deck, schematic). The replica cascode xmd_rcas had its gate on cs and a length of 0.18 um, so rep followed the gate by about a fifth and sat 50 to 80 mV apart between corners.

We moved the cascode gate to a node one PMOS diode below vreg (a 0.42 um wide finger, four in parallel, fed by 32 k to ground) and lengthened the cascode to 0.5 um. rep then stayed within 3 mV of the same height at tt, ss and ff. The rejection peaks sharply when rep is about 80 to 130 mV above vreg, and the narrow diode lifts rep by 40 mV more at ff than at ss, which is the direction that the peak moves.

| psrr_1mhz_db, 1.69 V in, vreg 1.40 V | tt | ss | ff |
|---|---|---|---|
| Before (ldo bench, schematic) | 34.2 | 32.0 | 35.2 |
| 5 mA (ldo bench at ss and ff, scratch AC run at tt, schematic) | 56.4 | 55.4 | 49.3 |
| 2 mA (scratch AC run, schematic) | | 34.4 | |
| 8 mA (scratch AC run, schematic) | | 27.5 | |

We dropped it. The diode current is fixed while the cascode current follows the load, so rep moved from 7 mV below the peak at 2 mA to 131 mV above vreg at 8 mA, and at ss and 8 mA the rejection fell 3.7 dB below the old design. The peak at 5 mA was a tuned cancellation of the bench's own load, not a rejection that the loop would see.
