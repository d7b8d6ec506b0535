# VCO core: bias filters still ramping when START ends

The bank tap (bias_bank) and the analog taps sat behind 100 kohm filters loaded by the bank's
coupling caps, and the tail reference had no filter at all. After the filters of the tail
reference and the analog taps were lowered to corners of 5 to 8 kHz against rail ripple, their time
constants grew to tens of us, far beyond the 3.07 us start wait. Every deck starts from a
settled operating point, so no bench showed it.

## Fix

- Each filter resistor in the core (the DAC gate filter and the three tap filters) has a switch
  across it that start closes. The DAC gate sits near 0.63 V, so an NMOS serves. The taps need
  transmission gates, whose inverter runs from vdd18 inside the core.
- With the switches closed, the string's own reference current still has to charge every tap
  capacitor and the bank's coupling caps, about 25 pF in all. At 20 uA the bank tap was 20 mV
  short when start fell (startup bench, tt, schematic) and then kept that error for the filter's
  12 us. The string now runs at 40 uA with its resistors halved and its diodes doubled, so the
  taps sit at the same voltages. The bank tap has no cap of its own and only a 100 kohm filter
  (160 kHz with the bank's coupling caps), because the bank varactors sit outside their
  transition and need no more.
- The switches are small (W 0.42 um), so each leaves well under 1 mV on its node when it opens.

## Result

Settling after en to within 1% of the settled value (startup bench, schematic, the regulator
as in the tree at the time of the run). For every node 1% is the tighter band, because a quarter
of a band step (11 MHz) is about 0.8 V of vreg, 10 V of vbank, 0.2 V of an analog tap and 7 mV
of the DAC gate.

| Corner | vreg | vbank | latest bias node | which |
|---|---|---|---|---|
| tt | 2.34 us | 0.12 us | 1.95 us | bias_low |
| ss | not within 6 us (3.51 us read before the end check) | 0.15 us | 3.11 us | bias_bank |
| ff | 1.90 us | 0.09 us | 1.71 us | bias_low |

At ss two nodes miss the end of start (3.07 us after en):

- vreg falls by about 1% over the few us after start opens, as the regulator's integrator leaves
  its boosted state, and only then recovers.
- bias_bank follows vreg through the bank's coupling caps (7.9 pF against the string's 19 kohm),
  so while vreg still ramps at ss the tap sits about 1% high. Its frequency effect is below
  0.01 of a band step, but it is outside the 1% band until 3.11 us.

The startup bench prints the latest of these as settle_us. It first read the last time a node
crossed its band edge, which gave 3.51 us for vreg at ss although vreg was still 1.5 mV outside
its band at the end of the 6 us run. The bench now takes the end of the run as the settling of
any node that ends outside its band, so ss reads 5.9 us: vreg has not settled to 1% of its
operating point within 6 us there (startup bench, schematic, tt 2.34, ss 5.9, ff 1.90 us).
