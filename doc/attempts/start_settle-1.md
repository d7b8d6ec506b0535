# start_settle, attempt 1: filter joints shorted at start, stronger bandgap output

The startup bench at ss (1.71 V, 125 C, resistors and capacitors high) gives 5.9 us, the end of its run. vreg is the last node, and bias_bank would miss on its own at 3.13 us. We read the bench's waveforms and a scratch copy of its deck with more nodes written out (schematic blocks with the extracted core, ss).

- The bandgap core is settled 1.2 us after en (pg, ea and eb no longer move), but vbg is still 7.7 mV (0.65 %) below its final 1.1920 V when START ends. During START vref is vbg, and vreg follows it to within 1 mV of the set ratio.
- The joints filt_a and filt_c, between the two 4.25 M segments of each filter section, are not shorted by the start switches. Each holds the poly capacitance of a segment and charges through about 2 M with a time constant near 0.7 us. They are still 27 mV below vref when START ends, so they hold vbg low during START and pull vref down by 3.3 mV in the 2 us after it.
- The integrator's offset moves by about 2 mV as the boost tail turns off. Together vreg settles at 1.3222 V, 1.15 % below its final 1.3376 V, and recovers with the filter's own time constant (1.3297 V after 30 us).
- The ldo presents 3.0 pF to vbg during START (scratch AC run, ss), against the 2 pF the filter was sized for. With the bandgap's 144 k output at ss this is a time constant of 0.46 us, on top of the joints.
- bias_bank is 1 % above its final value near the end of START. vreg is still rising at about 25 mV/us there, and we put the excess down to that ramp's current through the bank's coupling caps, which enters the bias string at bank_raw. It falls as soon as vreg's ramp ends earlier (runs below).

So the row misses because vbg is slow at ss, and the recorded cause (the integrator leaving its boosted state) is the smaller part of the fall after START.

## Change

- ldo: transmission gates xsw3 (filt_a to filt_mid) and xsw4 (filt_c to vref), 0.42/0.15 um, closed by start like the others.
- bandgap: output mirror xmp_out from 4 to 6 units (9.6 to 14.4 uA at tt) and xr_out from 382 to 254.3 um (124 to 83 k), so vbg stays within 0.2 mV at every corner and the output time constant falls by a third. The bandgap draws 4.8 uA more.

Scratch copies of the startup deck at ss (schematic, extracted core) gave:

| Variant | settle_us | Last node |
|---|---|---|
| HEAD | 5.90 | vreg |
| joints shorted | 3.07 | bias_bank |
| bandgap output 6 units | 2.71 | vreg |
| both | 2.58 | vreg |
| joints shorted, bandgap output 8 units | 2.78 | vreg |
| joints shorted, integrator pair 4/1 um | 3.07 | bias_bank |

With 8 units the extra gate load on pg slows the start kick, and a wider integrator pair speeds vreg but leaves bias_bank where it was.

## Figures

| Bench, schematic | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| startup settle_us (at most 3.0) | 2.35 | 2.28 | 5.90 | 2.59 | 1.90 | 1.90 |
| ldo psrr_1mhz_db (at least 42) | 48.17 | 47.51 | 49.94 | 50.73 | 43.04 | 42.63 |
| ldo psrr_rail_1mhz_db | 42.39 | 42.08 | 41.56 | 41.30 | 47.37 | 46.78 |
| ldo dropout_v (at most 0.20) | 0.0648 | 0.0649 | 0.0871 | 0.0873 | 0.1347 | 0.1347 |
| ldo noise_100khz_nv | 139.06 | 139.06 | 138.97 | 138.97 | 150.86 | 150.87 |
| ldo noise_1mhz_nv | 50.58 | 50.58 | 64.17 | 64.17 | 42.80 | 42.80 |
| ldo iq_ua | 59.8 | 64.6 | 44.2 | 48.2 | 75.0 | 80.8 |
| ldo vreg_step_mv | 6.92 | 6.13 | 8.41 | 5.10 | 8.13 | 8.16 |
| ldo vreg_settle_us | 2.01 | 1.62 | 2.66 | 2.14 | 1.44 | 1.14 |

Runs: `signoff sim signoff/pll.toml startup --corner X` and `... ldo --corner X` at tt, ss and ff, before on the circuits at HEAD and after with this change.

Every row is met, but we did not keep this version. The rejection at 1 MHz fell by 0.65 dB at tt and 0.4 dB at ff, where it is 0.6 dB from the 42 dB of ldo_psrr_fb. We put this down to xsw4's PMOS, which adds a second well junction to vdd18 on vref. The step at ff is also 0.03 mV larger. Attempt 2 moves that switch off vref.
