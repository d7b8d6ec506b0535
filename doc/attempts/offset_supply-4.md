# offset_supply, attempt 4: larger steering switches

At vctrl 1.3 V the nmos steering switches work as cascodes (pd at 0.77 V, dn at 1.71 V at ss), so their threshold mismatch steps pd by its full value (24.5 mV in ss sample 4) across about 64 fF. We tried larger switches on ss sample 4 (pump bench deck in scratch, schematic, steps tper/2000, which agree within 5 fs/mV with tper/8000 at ss for this sample).

| Steering switches | null_offset_ps | offset_sens_fs_mv | reset_ps |
|---|---|---|---|
| 4/0.15 um (design) | 40.4 | -63.6 | 282 |
| nmos 8/0.15 um | 36.9 | -69.2 | 283 |
| nmos 16/0.15 um | 31.9 | -68.5 | 283 |
| nmos and pmos 8/0.3 um | 29.6 | -74.2 | 261 |
| nmos mismatch switched off (reference) | 18.9 | -51.0 | 282 |

We dropped it. The static offset fell with the area, but the shift did not, because the larger gates add capacitance at pd and pu and slow the phase detector's outputs (the reset pulse lost 21 ps with 8/0.3 um switches). Even with no mismatch in the nmos switches, sample 4 keeps -51 fs/mV.
