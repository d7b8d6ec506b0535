# Peak detector: trip above the top code in bypass

With the threshold divider on vreg the trip follows vreg by about 0.29 mV per mV. In bypass vreg
is the rail, so at ff (1.89 V) the trip rose to about 581 mV of tank amplitude with the coil at
Q = 10, above the 576 mV that the top tail code reaches on band 15 at 0.5 V. The amplitude trim
then finds amp_low already set at the top code and ends in cal_fail. The trimmed amplitude in
bypass was also about 0.55 V, which takes the cross-pair gates to 2.3 to 2.45 V from vss.

The divider now runs from a copy of vbg made by a five-transistor follower on vdd18 inside the
detector, with a 20 uA tail and 2 pF on its output. The bandgap's 124 kohm output sees only a
gate. The divider is scaled to draw 1 uA, so the follower's systematic offset stays near 4 mV,
and its ratios give the same gate step above the rectifier bias (0.248 of 1.2 V against 0.219
of 1.35 V before). The detector gains the ports vbg and vdd18.

| Figure | tt | ss | ff |
|---|---|---|---|
| trip in the tank, vreg at 1.35 V | 412 mV | 402 mV | 418 mV |
| trip in the tank, vreg at the rail | 408 mV | 399 mV | 412 mV |
| amp_top_margin_mv | 145 mV | 148 mV | 151 mV |
| amp_top_margin_bypass_mv | 147 mV | 153 mV | 164 mV |
| detector alone, trip_mv | 394 mV | 386 mV | 398 mV |

The tank figures come from the vco bench and the detector figures from the detect bench, all on
the schematic. In bypass at ff the trimmed tank reaches 550 mV on band 0 at 1.3 V, and the
largest terminal voltage of the core's devices over a cycle is 1.34 V (bypass_stress_v), on the
tail node against an off trim switch's gate. The cross pair sees at most 1.14 V.
