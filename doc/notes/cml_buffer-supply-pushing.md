# Output buffer: rail ripple into the tank

The buffer pushed the oscillator by about -4 MHz/V of its rail. Its input bias came from a
divider on vdd18 and its tail from a resistor to vdd18, and both set the operating point of the
pair whose gates load the tank through 150 fF. We filtered both nodes to a corner near 20 kHz,
with switches that start closes, but the tank still moved about +1.1 MHz/V when only the loads'
rail was stepped (scratch pushing runs at tt, band 8, code 14, schematic).

The cause is the pair's drains. They follow the loads' rail, and at the crest of the swing the
pair is in triode, so its gate capacitance on the tank follows the drain voltage. A lower input
bias kept the pair in saturation, but below about 0.9 V it starved the tail, and at 0.9 V the
loads still pushed 0.43 MHz/V.

Source followers now sit between the coupling caps and the pair. Their drains are on the rail, so
they never leave saturation, and they put about 8 fF on each tank node in place of the pair's
gate. The pair was widened to 32 um and the tail to 240 um so that the pair still has headroom
below the followers' outputs, and the input bias was raised to 1.6 V at 1.8 V.

| Rail stepped by 50 mV | tt | ss | ff |
|---|---|---|---|
| loads only, before | +1.11 MHz/V | | |
| loads only, after | +0.02 MHz/V | -0.13 MHz/V | +0.15 MHz/V |

The resolution of these 20-cycle runs is about 0.15 MHz/V. The steps are DC, so the filtered
bias nodes follow them, and the whole buffer rail gives 1.4 to 1.8 MHz/V in these runs. At 1 MHz
the filters hold those nodes, which the supply bench shows.

Detect bench after the change (schematic):

| Corner | buffer_swing_mv | buffer_ma |
|---|---|---|
| tt | 399 | 2.19 |
| ss | 324 | 1.65 |
| ff | 441 | 2.82 |

The followers add about 0.5 mA, so the ff current is now 2.82 mA against the 3 mA limit, and the
ss swing fell from 377 to 324 mV.
