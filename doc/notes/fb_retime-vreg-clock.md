# Retime clock on vreg

The 2 GHz clock of the last retime flop is made on vreg from ck_p and ck_n by AC-coupled, self-biased inverters. With regular-threshold devices at 1.35 V both transistors sit close to threshold at the trip point. The first stage gave only 0.29 V of swing at tt and the cross-coupled second stage stayed latched, so the flop got no clock.

The first two stages now use nfet_01v8_lvt and pfet_01v8_lvt (L 0.35 um). The first stage swings 0.24 to 1.11 V at tt and the clock is rail to rail at tt, ss and ff. The stages that follow use regular pfet_01v8 at 0.15 um, which gives about the same current as the low-threshold device at 0.35 um for less gate load.

At ss and -40 C the lvt thresholds add up to about vreg, and the self-biased first stage stopped below 1.335 V. A CML preamplifier now lifts the divider's swing before the coupling caps, and the first stage's PMOS gates are biased from a replica of their own (`fb_retime-low-vreg.md`).
