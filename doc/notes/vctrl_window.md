# Control voltage window comparator

The vctrl_window cell tells the calibration logic when vctrl has left the window of 0.6 to 1.2 V while the loop is locked. The logic then steps the VCO band towards the middle of the control range. The cell holds two comparators. The upper one compares vctrl with vbg itself on an NMOS pair, whose common mode near 1.2 V leaves its tail room at ss and 1.71 V. The lower one compares vctrl with vbg/2 on a PMOS pair, which keeps its NMOS loads in saturation near 0.6 V at every corner.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | loop filter control voltage, gates only |
| vbg | in | bandgap, gates only |
| en | in | 1.8 V logic, high to enable |
| vctrl_high | out | high while vctrl is above the upper threshold |
| vctrl_low | out | high while vctrl is below the lower threshold |
| vdd18, vss | supply | 1.71 to 1.89 V |

## Design

Each comparator is a five-transistor stage with a mirror load, followed by a common-source gain stage and a CMOS gate. vctrl drives the device whose drain is the diode of the mirror, so the high-gain node never couples back into the loop filter. The gain stage copies the size and current of the mirror's output device, so it turns where the first stage is balanced and adds no systematic offset. Both input pairs are 2 um by 0.5 um, which keeps them near weak inversion for headroom.

Hysteresis comes from a small current that joins the first stage's output once the comparator has tripped. The upper comparator adds a quarter of its tail while vctrl is above, and the lower one removes an eighth while vctrl is below, because the PMOS pair has less gm per unit current. The trip on entry (vctrl rising past 1.2 V, falling past 0.6 V) is therefore unshifted, and the release lies about 20 mV inside the window.

The bandgap's output is about 83 kohm, so vbg feeds only gates. A five-transistor follower on vdd18 copies vbg and drives a 6 Mohm divider of two equal xhigh_po resistors (0.2 uA). Its output device is made narrower than its input device in the ratio of their currents, so both run at one density. With equal widths the copy sat 13 mV under vbg.

All tails and loads copy a 0.5 uA reference set by a 2.4 Mohm xhigh_po resistor from vdd18. The analog PMOS devices are low-threshold, because the standard pfet_01v8 needs a source-gate voltage of 1.2 V for 0.5 uA at w = 1 um, l = 4 um. When en is low the bias gates go to their rails, the divider opens, and each gain stage output is forced to the level that turns off both PMOS devices of its output gate. A minimum-length output gate with one PMOS off alone leaked 50 nA at ff and 125 C.

## Results

The rows at tt, ss and ff come from `signoff sim signoff/pll.toml vctrlwin` (runs vw5_tt, vw5_ss, vw5_ff). benches/crossings.toml holds each loop block's shortest bench for `make crossings`, and the window cell is not part of the loop yet, so the crossings were run from a scratch copy of that file with the cell and bench added (runs vw5_slow_cold, vw5_fast_hot_low). Every figure is from the schematic.

| Figure | tt | ss | ff | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| upper threshold, rising (V) | 1.2005 | 1.2001 | 1.2003 | 1.2006 | 1.1966 |
| upper release, falling (V) | 1.1797 | 1.1773 | 1.1807 | 1.1860 | 1.1704 |
| upper hysteresis (mV) | 20.8 | 22.8 | 19.6 | 14.6 | 26.2 |
| lower threshold, falling (V) | 0.6018 | 0.6013 | 0.6021 | 0.6013 | 0.6045 |
| lower release, rising (V) | 0.6228 | 0.6226 | 0.6237 | 0.6189 | 0.6327 |
| lower hysteresis (mV) | 21.1 | 21.3 | 21.6 | 17.6 | 28.2 |
| supply current, enabled at 0.9 V (uA) | 5.25 | 4.52 | 6.30 | 4.16 | 6.10 |
| supply current, en low (nA) | 0.04 | 1.6 | 0.04 | 0.03 | 16.8 |
| latest settling, 20 mV overdrive (ns) | 102 | 121 | 90 | 112 | 119 |
| input capacitance at 1 MHz, largest (fF) | 4.64 | 4.42 | 5.15 | 5.78 | 4.52 |
| CPU time of the run (s) | 16.3 | 16.9 | 15.5 | 17.1 | 16.2 |

The thresholds come from one ramp of 0.4 to 1.4 V and back at 1.25 mV/us. The same bench with a ramp of 5 mV/us (runs vw4_tt and vw4_ss) gave every trip point at most 1.5 mV further along the ramp, so the slower ramp is taken as quasi-static. The settling figure is the latest of four edges, each measured to 90% of the output swing after vctrl steps from 20 mV short of a trip point to 20 mV past it. The input capacitance is largest at a threshold and is about 2.2 fF at 0.9 V. No DC current flows into vctrl at any corner.

## Limitations

- vbg is an ideal 1.2 V source in the bench. The bandgap's 3% tolerance moves both thresholds in proportion, to 1.164 to 1.236 V and 0.582 to 0.618 V, which leaves 14 mV and 32 mV of the two limits for offset.
- Mismatch has not been simulated. Each input device is 1 um2 and each mirror device 4 um2.
- Both outputs can pulse high for up to 0.42 us after en begins to rise, while the follower and the bias settle (scratch decks build/scratch/enable*.sp at slow_cold and fast_hot_low, schematic). The logic must not read them in the first microsecond after enable.
