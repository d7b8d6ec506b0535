# offset_supply, attempt 6: more headroom for the up source

With the phase detector on a fixed supply in a scratch copy of ss sample 4, the pump alone gave -69 fs/mV, and the extra charge of the higher rail came from the up path during the up pulse. The up source has 0.31 V across it at ss, close to its saturation voltage of 0.17 V, so its gate-drain capacitance (52 fF to 41 fF for 20 mV more rail) and its output conductance follow vdd18, and pu does not settle within the pulse (about 350 fF through 1.4 kohm of switch, estimated from the operating point).

We halved the length of the pmos master and of every copy of vbp (xbp1, xsp, xft1, xft2, xio1, 14/1.4 um) and made the pmos steering switches 8 um wide. The source then had 0.36 V across it with a saturation voltage of 0.13 V, its gate-drain capacitance fell to 8 fF and the estimated time constant of pu to about 0.1 ns.

| Pump bench, schematic, vctrl 1.3 V, 10 samples, steps tper/8000 | tt | ss |
|---|---|---|
| offset_sens_fs_mv before | -32.5 to 9.7 | -68.8 to 16.4 |
| offset_sens_fs_mv after | -34.8 to 4.0 | -52.5 to 8.4 |
| static_error_ps worst before | 33.8 | 40.4 |
| static_error_ps worst after | 38.9 | 45.1 |

We dropped it. It helps at ss only, tt gets slightly worse, the static error moves 5 ps closer to its limit (the shorter sources lose 2 to 4 % of up current at the top of the range), the reset pulse at ss falls from 282 to 273 ps, and the sources' flicker noise doubles. Two variants failed outright: length 0.7 um gave 8 % less up than down current and -78 fs/mV (steps tper/2000), and shortening only the master and the sources left the buffer's pmos copies at the wrong current, which put the buffer in its second state in two samples.
