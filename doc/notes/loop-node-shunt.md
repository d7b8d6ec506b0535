# Loop: the node shunt and the oscillator's offset from its calibration

The loop bench's transistor deck shunted every node with 1 Tohm (`.options rshunt=1e12`) to
help its operating point, where the calibration decks had no shunt. The kit's varactors are
charge-defined, and ngspice gives each an internal node that the shunt loads, which is a
varactor Q near 40 at 4 GHz. The loop's oscillator therefore ran about 9 MHz faster than its
calibration at the same vctrl. The whole loop started with a frequency step as well as its phase
step, and C1 corrected it slowly, so `make loop` missed lock at tt (`loop-whole-extracted.md`).

## Fix

- The shunt is gone from the transistor deck.
- After the band and trim are chosen, the calibration deck's operating point is solved once more
  at that band, trim and lock voltage (about 1.5 CPU-s). Every node that the two decks share
  gets a `.nodeset` from it, which is 268 nodes at ff.
- vctrl is no longer set by `.ic`. With the `.ic` the operating point failed at ff and 128 MHz
  (gmin and source stepping stopped on a singular matrix at a bank varactor's inner node), and the
  transient then started with vreg at 0.90 V and no oscillation. vctrl is now held at the lock
  voltage through a 1 kohm bench switch that opens at 1 ns, before the dividers leave reset at
  4 ns. C1 follows through the filter's resistor.

The oscillator's frequency in the open run (pump idle, vctrl at the lock voltage), read from 4 to
8 ns as the calibration reads it, is now printed beside the calibration's fit at the lock voltage,
and their difference is the row `osc_calibration_offset` (within 1 MHz).

## Results

Runs of `signoff sim signoff/pll.toml loop` on the extracted core (other blocks from their
schematics), before the divider's slow-cold fix:

| Run | osc_offset_mhz | f_start_ghz with the shunt | f_start_ghz without |
|---|---|---|---|
| tt, 125 MHz (two-run method) | -0.33 | 4.0090 | 4.0004 |
| ss, 122 MHz | -0.22 | | |
| ff, 128 MHz | -0.13 | 4.1100 (target 4.096) | |

f_start_ghz is read between the first two feedback edges of the locked run, after the pump's
first correction, so it sits a little above the target. The whole transistor loop at tt and
125 MHz (`LOOP_WHOLE=1`, 85 reference cycles, 1386 CPU-s with the machine loaded) then locked:
lock error 43.8 ps, slope 0.44 ps a cycle, and the model within 17.7% of it.
