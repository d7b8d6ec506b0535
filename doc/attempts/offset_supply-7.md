# offset_supply, attempt 7: dump buffer first stage at four times the current

Attempt 3 showed that the buffer offset carries most of the spread, and that a wider pair alone latches the buffer. Here the whole first stage was scaled together, so every device keeps its current density and its operating point.

- Tails xta1 and xtb1 at 40 uA (32/4 um, two in parallel), select switches 4 um.
- Native pairs 32/0.9 um, 1.5 mV sigma each instead of 3.1 mV.
- Fold sources xft1 and xft2 at 40 uA (56/2.8 um, two in parallel), cascodes 40/0.5 um, mirror xfm1 and xfm2 16/2 um at 20 uA, the density of the output devices.
- Miller capacitor 2 pF instead of 0.5 pF, which keeps the unity-gain frequency with four times the pair's gm.

The buffer offset of ss sample 4 fell from -9.9 to -4.6 mV and that of sample 6 from 7.6 to 3.8 mV. taila stays 0.25 V below the fold nodes at ss and vctrl 1.3 V, and no sample found the second state. After a 2 ns down pulse with the pump's whole current in the buffer, dump moved 72 mV instead of 108 mV and settled without overshoot (scratch run of ss sample 4).

| Pump bench, schematic, vctrl 1.3 V, 10 samples, steps tper/8000 | tt | ss | ff |
|---|---|---|---|
| offset_sens_fs_mv before | -32.5 to 9.7 | -68.8 to 16.4 | -17.8 to 6.7 |
| offset_sens_fs_mv after | -24.2 to 7.4 | -50.2 to 10.3 | -14.6 to 6.5 |
| static_error_ps worst before | 33.8 | 40.4 | 29.9 |
| static_error_ps worst after | 29.3 | 32.1 | 25.9 |
| supply_ua before | 285 to 311 | 246 to 267 | |
| supply_ua after | 341 to 375 | 294 to 321 | |

The up and down currents moved by less than 1 % and the reset pulse by less than 0.1 ps. The pump draws about 60 uA (0.1 mW) more.

We kept it. The row now holds at tt and ff, and at ss samples 4 (-50.2 fs/mV) and 7 (-40.5 fs/mV) still miss.
