# Beta multiplier: rail ripple into the tail and the varactor taps

The oscillator's frequency followed ripple on vdd18 through its bias. The beta multiplier's single
output fed the varactor string, whose top sits near 1.48 V, so the output device had about 0.3 V
across it at tt and less at ss. The string then ran into the tail diode, so the tail mirror and
every varactor tap moved with the rail. A scratch AC run of the bias and core at tt (schematic,
code 14) gave, per volt of 1 MHz on vdd18:

| Node | Before |
|---|---|
| bias output (top of the string) | 62 mV |
| tail diode | 26 mV, about 18 % of tail current below 100 kHz |
| analog taps, high and low | 23 and 9 mV |
| bank tap | 5.5 mV |

## Causes

We found three, each large enough alone:

- The shared output device had no headroom.
- With the output split off, the tail reference still moved 11 mV/V at DC. The large device of the
  4:1 pair runs in weak inversion with only 46 mV across the resistor, so its drain-induced
  threshold shift (its drain follows the rail through pgate) moves the current by about 12 %/V.
- At 1 MHz pgate lags the rail. Its only path to the rail is the 13 kohm of the mirror diode, and
  the drain junction of the large device loads it to vss, so the tail reference moved 27 mV/V at
  1 MHz even with a cascode of the same width.

## Fix

- beta_bias has two outputs. iref_tail (20 uA) feeds only the tail diode at 0.63 V, so its source
  has about 1.2 V of headroom. iref_string (40 uA) feeds the varactor string, which has its own
  diode to vss and its own bleed.
- An NMOS cascode (W 4 um, L 1 um) holds the large device's drain near 0.25 V. It is narrow so
  that its junction on pgate is small, and its gate comes from a 5 uA diode branch.
- In the core, 1 Mohm sits between the tail diode and the DAC gates, with 26 pF of MIM and MOS
  cap beside the gates' own 4 pF. The analog taps have their own filters (1.5 Mohm and 10.7 pF),
  and the bank tap 100 kohm against the bank's coupling caps. Start shorts every one of them
  (vco_core-start-switches.md, vco_core-vreg-ripple.md).
- The output buffer's input bias and tail reference are filtered in the same way.

The tail reference now moves 6.2 mV/V at 1 MHz and 1.7 mV/V at DC (scratch AC, tt, schematic).

## Filter corner and tail noise

The corner of the DAC gate filter (1 Mohm against 30 pF of MIM, MOS cap and DAC gates) and the
tail current noise at the operating point (scratch .noise of the bias and core, code 14, band 7,
schematic):

| Corner | Filter corner | Tail noise at 1 MHz, before | after | at 10 kHz, before | after |
|---|---|---|---|---|---|
| tt | 6.0 kHz | 1475 pA/rtHz | 46 pA/rtHz | 4100 pA/rtHz | 3370 pA/rtHz |
| ss | 5.0 kHz | 1469 | 48 | 3860 | 3090 |
| ff | 7.1 kHz | 1479 | 46 | 4470 | 3800 |

The tail current is 2.89 mA at tt in this run. Below the corner the filter resistor's own noise
reaches the tail, but the larger cap keeps it below the unfiltered figure at 10 kHz.

The tail current at the top code fell 4.5% with the cascode (no drain-induced boost), so the tail
output device was widened from 80 to 84 um to keep 4.88 mA at tt.
