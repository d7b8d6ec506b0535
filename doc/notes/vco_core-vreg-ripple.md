# VCO core: vreg ripple through the bias filters

Once the bias paths from vdd18 were filtered, the oscillator still moved with the rail through
the regulator's residual ripple, about 16 mV of vreg per volt of 1 MHz on vdd18 at tt. Two paths
carried it, both through capacitance that the new filters left unbalanced:

- The analog varactor gates couple to the tank, whose common mode is vreg, through their 800 fF
  coupling caps. With only the 4 pF tap caps against them, the gates followed vreg by 27%, which
  moved the varactors as a change of vctrl would (about 4.6 mV per volt of rail).
- The DAC devices' gate overlap (about 0.3 pF) couples the tail node, which follows the tank's
  common mode, onto the filtered DAC gates, which then moved 0.35 mV per volt of rail.

Multiplied by the oscillator gain and by the frequency change per tail current of the vco bench, each was worth about 0.5 MHz/V at tt, against a row of 0.6 MHz/V for every path at once.

## Fix

MOS caps (nfet_01v8_lvt, W 20 um, L 20 um) were added on the DAC gates (20 pF) and on each
analog tap (6.7 pF). Every one of these nodes sits at 0.63 V or more, so the caps are in
inversion. MIM was tried on the taps as well, but at 16 pF the string's 40 uA could not charge
them within the start wait at ss, and the low tap was still 3% short when start fell (startup
bench, ss, schematic). The MOS caps hold less charge at low voltage and charge in time.

The regulator itself changed between the two runs below, so the table gives each node per mV
of vreg ripple (scratch AC of the supply bench's circuit at 1 MHz, tt, schematic):

| Node, per mV of vreg | Before | After |
|---|---|---|
| analog varactor gates | 0.29 mV | 0.16 mV |
| DAC gates | 22 uV | 11 uV |

The supply bench's figure carries every path at once (schematic, regulator as in the tree at
the time of the run):

| Corner | band, trim | push_ripple_mhz_v | push_ripple_deg |
|---|---|---|---|
| tt | 8, 17 | 0.068 | -8 |
| ss | 8, 19 | 0.102 | 57 |
| ff | 8, 15 | 0.340 | -8 |

The phase is that of the frequency deviation against the ripple, sin(2 pi 1 MHz t) on vdd18.
With the buffer's followers in place but without these MOS caps the figure was 1.28 MHz/V at
174 degrees at tt, and before the followers it was 1.06 MHz/V at 17 degrees (both at the top
code, with the regulator of that time, fitted from 0.15 us).
