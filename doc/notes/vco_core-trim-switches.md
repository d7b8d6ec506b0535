# VCO core: pushing from vreg through the trim switches

Each trim bit of the tail DAC puts its units on the tail node through an NMOS switch, whose gate the calibration drives to vdd18. The tail node sits one gate-source drop of the cross pair below vreg and follows it almost one for one (45.5 mV for a 50 mV step at ss, -40 C and 1.71 V, scratch run base below). At the slow_cold crossing (ss devices, 1.71 V, -40 C, resistors and capacitors high) the vco bench gave push_vreg 55.32 MHz/V on the extracted core in the crossings pass of `crossings.md`, against the 30 MHz/V of row push_vreg at tt, ss and ff.

## What the frequency follows

We traced it in scratch copies of the push bench's deck at this crossing (run push_base_sc), with the lock band (11) and trim code (12) of that run fixed, at 0.9 V, on the extracted core. Each copy makes the vco bench's step of vreg from 1.35 to 1.40 V, and the plain copy gives 55.3 MHz/V, as the bench does. Over the step the varactor taps, dac_gate, vbank and the drive nodes move by less than 0.1 mV and the amplitude falls by 0.3 mV. The tail current rises by 15 uA (0.6%), and at the -2.8 MHz/mA of one trim step (scratch run trim) that is worth about 0.04 MHz of the 2.76 MHz. None of these carries the pushing.

To find the devices that do, each copy holds one group against the step, either by moving its body with vreg or by a behavioural source in series with its tail-node terminal that takes the step off it:

| Held against the vreg step | push_vreg (MHz/V) | Scratch run |
|---|---|---|
| nothing | 55.3 | base |
| supplies of the divider and the detector | 56.5 | split |
| body of the cross pair | 44.5 | pairbulk |
| fixed part of the tail DAC | 52.5 | ts_fixed |
| the two closed trim switches (bits 2 and 3) | 12.9 | onshift |
| every device below the pair | 10.2 | tailshift |
| the pair's body and every device below it | -1.2 | both |

About 42 MHz/V of the 55 comes through the two closed switches. They were regular nfet_01v8 with the gate at 1.71 V and the source near 0.6 V, which leaves little drive above a threshold that body effect and -40 C have raised. Near threshold the channel's capacitance and resistance change steeply with the source voltage, so the tail node's impedance at 2f follows vreg, and the frequency with it. Regular switches of twice the width still give 52.8 MHz/V (scratch run reg2x), so the gate drive matters and the resistance alone does not.

## Fix

The five switches are now nfet_01v8_lvt of the same width, length and fingers. The layout script takes them from the schematic, so only the device type changes in the drawing, and the extracted wiring capacitance is unchanged (3037.6 fF over the same 344 node pairs). In the operating point at tt a closed switch drops 43 mV at 145 uA a unit, against 52 mV before.

| push_vreg magnitude, scratch, extracted core (MHz/V) | Regular | Low-threshold | Low-threshold, twice as wide |
|---|---|---|---|
| slow_cold, band 11, trim 12 | 55.3 | 28.8 | 24.5 |
| tt, band 9, trim 9 | 21.6 | 12.1 | 10.3 |
| ss, band 10, trim 10 | 27.6 | 20.6 | 18.2 |
| ff, band 8, trim 8 | 4.4 | 0.08 | 0.50 |

The scratch runs are base, base_tt, base_ss and base_ff, lvt and lvt_tt to lvt_ff, and lvt2x and lvt2x_tt to lvt2x_ff. We kept the width, because doubling it buys only 4 MHz/V at slow_cold for twice the switch area and more capacitance on the tail.

The vco bench on the drawn and extracted core agrees with the scratch copies:

| push_vreg_mhz_v (at most 30) | Before | After |
|---|---|---|
| tt | 21.58 | 12.17 |
| ss | 27.72 | 20.54 |
| ff | 4.412 | 0.080 |
| slow_cold | 55.32 | 28.78 |

"Before" is the CI run of be8cc2e (doc/datasheet.md as committed in 1a082b8) at tt, ss and ff and the crossings pass of doc/notes/crossings.md at slow_cold. "After" is runs vco_lvt_tt, vco_lvt_ss, vco_lvt_ff and vco_lvt_slow_cold. Every other figure of the benches run after the change is in doc/attempts/push_vreg_slow_cold-1.md.

## What is left at slow_cold

The margin is 1.2 MHz/V. With the low-threshold switches the rest splits into about 15 MHz/V still through the switches (scratch run lvt_ts_switch gives 14.1 with them held), about 13 MHz/V from the pair's own junctions and body effect (lvt_pairbulk, 16.1 with the pair's body held) and a few MHz/V from the fixed part of the DAC.

## The bias string

The first crossings pass gave 2.6 MHz/V at slow_cold (commit 4786f56), before d38091b lowered the bias string's resistance and the bank tap. That change is not the cause. With the vco_bias of d38091b's parent in the same scratch copy the figure is 56.5 MHz/V (run old_bias), and with its vco_bias, bank_driver, beta_bias and bandgap together it is also 56.5 MHz/V (run old_all). The earlier pass simulated the schematic core, before the core was drawn (9e6b05c) and its DAC unit widened 1.2 times (1f83289), which puts more current through the same switches. Today's schematic core gives 48 MHz/V in the same copy (run sch, band 11 at 4.66 GHz), so the extraction is not the cause either. We did not run the tree of 4786f56 again, so which of the changes between the two passes raised the figure is not known.
