# LDO ripple rejection at 1 MHz

The loop reaches about 23 dB of gain at 1 MHz before its phase margin falls under 50 degrees with the 2 nF decap, so the rest of the 30 dB must come from keeping the open-loop ripple current into vreg small. Most of the early failures were supply ripple reaching the loop through a path the loop could not see or correct.

- Bias coupling. The bias NMOS sat in triode at 1.69 V in, so its current, and every mirrored tail, moved with vdd18. The fast amplifier turned the tail ripple into an output error through the asymmetry of its load. We gave the bias diode an lvt device for headroom and made the fast tail a resistor to ground, which does not see vdd18 at all.
- Integrator wells. With the PMOS input pair of the integrator in a well tied to vdd18, vref picked up 7 mV per volt of ripple through the gate-to-well capacitance. The well is now tied to csi, which has 0.5 pF to ground.
- Driver output conductance. The short PMOS that drives n3 changed its current with its drain-source voltage, which follows vdd18. A cascode (xmd_cas) on nb1 fixed it and gained 10 dB.
- Early effect of the pass. With a plain diode as the gate replica, the pass current still moved with its own drain-source voltage. The replica now has its drain held near vreg by a cascode biased from cs (xmd_rep, xmd_rcas), so it cancels the pass's own Early effect. This gained about 6 dB.

The v1 resistor is a 0.35 um wide res_high_po because its parasitic capacitance at 1 um width moved the v1 pole down to the crossover. Rejection is lowest at ss (32.0 dB, ldo bench, schematic), where the loop gain is lowest.
