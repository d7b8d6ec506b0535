# Bank driver: slow band steps while locked

In lock the calibration logic moves the band code by one to keep vctrl inside its range as the die's temperature moves. A step between 7 and 8 turns over every bit. The type-II loop (about 1.9 MHz) holds a frequency ramp R with a phase error of about R/(f wn^2), so the 46 MHz of a band step must take at least 10 us to keep the detector's error under 100 ps, and no bit may run ahead of another. While preset is high the drivers must stay as fast as they are. No change has landed yet, and the driver is still one inverter a bit on vbank.

## What the slow step needs

- One time constant for every bit. The drive loads are binary (the core's varactors, the decoupling MIM in vco_bias and wiring), so binary resistors of res_xhigh_po give it, with bits 0 to 2 a few percent longer for the resistor's own capacitance to substrate. About 2.5 Mohm on bit 3 gives 10 to 90% in 25 us at tt.
- A symmetric load. The core's varactors load drive3 with 4.2 pF below 0.6 V and 3.3 pF above 1.1 V (from the slope of the slow waveform at tt), so a rising bit leaves slowly and a falling one quickly. With no sag this alone gives 134 mV of mirror error.
- No charge from vbank. A slow step charges up to about 4 pF to the rail. Drawn from the 20 pF reservoir through 200 k, it sags vbank by 69 mV at tt, and the rising drives follow that sag only through their own time constant. With the load made symmetric, the sag alone still gives 74 mV. A linear MIM large enough to swamp the C-V takes the sag past 100 mV (doc/attempts/bank_slew-1.md).

## Attempt 2

The slow inverters were put on vdd18, so each resistor and its load form a 14 kHz filter from the rail (about 37 dB at 1 MHz against the rail filter's 26 dB), and vbank only feeds the fast path through a transmission gate. A mirror varactor of the core's size on each drive, gate on the drive and well at 0.4 vdd18, made the C-V symmetric. At tt, ss and ff the bankstep deck gave 21.6 to 28.9 us of slew, at most 24 mV of mirror error, 18 mV of sag and 79 ns for the fast steps, and the vco bench stayed met at tt and ss (doc/attempts/bank_slew-2.md).

It did not land. In the push bench at 125 C and 1.71 V an operating point fell back to gmin stepping, and an iterate took a mirror varactor 89 V across, past the kit model's cosh range. The run therefore gives no figure. The megohm nodes of the slow path (the drives and the mirror well) are the cause.

## Open

- The slow path needs DC operating points that converge without gmin stepping, or no floating megohm node on a kit varactor. Candidates are a clamp on the mirror well and the drives, or a mirror well taken from a low-impedance node of vco_bias (which would need a port).
- The bench's fast figure judges each drive against its rail, because vbank sags by the charge of a fast step and refills over microseconds. With the present driver that figure is 124.7 ns at tt, where the second of two steps 500 ns apart rises on a rail already 0.23 V low, so a bank_fast row of 100 ns would fail on the driver as it is.
- The new deck (bank_step.sp), the rows and the fixtures' preset levels were not committed with the circuits reverted. The oscillator fixtures would hold preset low (lock) and the startup bench high, as the logic does from reset until release.
