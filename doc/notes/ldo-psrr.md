# LDO ripple rejection at 1 MHz

The loop reaches about 23 dB of gain at 1 MHz before its phase margin falls under 50 degrees with the 2 nF decap, so the rest of the 30 dB must come from keeping the open-loop ripple current into vreg small. Most of the early failures were supply ripple reaching the loop through a path the loop could not see or correct.

- Bias coupling. The bias NMOS sat in triode at 1.69 V in, so its current, and every mirrored tail, moved with vdd18. The fast amplifier turned the tail ripple into an output error through the asymmetry of its load. We gave the bias diode an lvt device for headroom and made the fast tail a resistor to ground, which does not see vdd18 at all.
- Integrator wells. With the PMOS input pair of the integrator in a well tied to vdd18, vref picked up 7 mV per volt of ripple through the gate-to-well capacitance. The well is now tied to csi, which has 0.5 pF to ground.
- Driver output conductance. The short PMOS that drives n3 changed its current with its drain-source voltage, which follows vdd18. A cascode (xmd_cas) on nb1 fixed it and gained 10 dB.
- Early effect of the pass. With a plain diode as the gate replica, the pass current still moved with its own drain-source voltage. The replica now has its drain held by a cascode (xmd_rep, xmd_rcas), so it sees the pass's drain ripple and cancels the pass's own Early effect. This gained about 6 dB.
- Replica cascode bias. With the cascode gate on cs and a length of 0.18 um, rep followed the gate by about a fifth and its height moved by 80 mV between corners, so 3.3 of the 3.4 mS of open-loop ripple current at ss was still the pass's output conductance (scratch AC run, loop opened at the tap, vreg held, schematic). The cascode is now 0.5 um long, and its gate sits one PMOS diode (xmd_rb) below vreg. The diode carries one unit of the sink current (xmd_rbs), so rep follows vreg over load and corner.
- Amplifier output. The drain conductance of the fast pair and of the integrator sink held v1 2 % below the vdd18 ripple, and xmd_in turned that into sink current that pulled the gate away from the replica's answer. The pair and the sink are now cascoded by lvt devices on ncas, which has its own 5 pF because its PMOS mirror still carries a little ripple. Start pulls ncas to vdd18, since its 1.4 uA alone would take about 4 us to charge the 5 pF and vreg then missed the start wait.

The cascodes raise the amplifier's gain a little and take the phase margin at ff and 8 mA from 47 to 42 degrees (scratch AC run with the loop opened at the tap). A 30 k v1 resistor would restore 47 degrees for 0.5 to 1.3 dB less rejection.

We first tuned the replica with a diode fed by a fixed current, which put the cancellation exactly at the bench's 5 mA (49 to 56 dB) but gave 27.5 dB at 8 mA and ss. The load-following diode gives less at the bench's point and more everywhere else.

The replica tuning described here overcancelled at 125 C. The replica now sits on the pass's own bias and model bin, and the figures below are superseded by those in `ldo-fast-hot-low.md`.

The v1 resistor is a 0.35 um wide res_high_po because its parasitic capacitance at 1 um width moved the v1 pole down to the crossover.

| Figure (ldo bench, schematic) | tt | ss | ff |
|---|---|---|---|
| psrr_1mhz_db (1.69 V in, vreg 1.40 V, 5 mA) | 48.2 | 49.9 | 43.0 |
| psrr_rail_1mhz_db (corner rail, vreg 1.35 V, 5 mA) | 42.4 | 41.6 | 47.4 |

Rejection at 1 MHz in scratch AC runs of the same deck (schematic) stays between 32.3 dB (ss, 8 mA) and 57 dB (ff, 1 mA) over 1 to 8 mA at 1.69 V in and at the corner rail, against 31 to 34 dB for the old design at ss. The residual cancellation peaks at a different load at each corner, so the figure at one load is not a bound for the others.

At ss, -40 C and 1.71 V the gate driver pulls v1 down to 0.77 V and the cascode xmf_cb is left with 17 mV, so the rejection there is 34.7 dB against 37.9 dB for the old design (scratch run of the ldo bench deck, schematic). ncas is referred to ground and stays nearly flat over temperature, while cs rises and v1 falls at cold. A cascode bias one diode above cs would follow the pair and keep both devices saturated.
