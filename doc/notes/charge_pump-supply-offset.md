# Static offset against the 1.8 V rail

At vctrl = 1.3 V the pump bench runs the null search a second time with vdd18 20 mV higher and prints offset_sens_fs_mv, the shift of the null offset in fs per mV of vdd18 (signed, later fb positive). The two extra transients take the charge at the null with steps of at most tper/8000 and convert it with the slope of the search's line. Coarser steps were not enough (see doc/attempts/offset_supply-2.md).

| Pump bench, schematic, vctrl 1.3 V, 10 samples, steps tper/8000 | tt | ss | ff |
|---|---|---|---|
| offset_sens_fs_mv, buffer first stage at 10 uA | -32.5 to 9.7 | -68.8 to 16.4 | -17.8 to 6.7 |
| offset_sens_fs_mv, buffer first stage at 40 uA (design) | -24.2 to 7.4 | -50.2 to 10.3 | -14.6 to 6.5 |
| null_offset_ps (design) | -14.2 to 29.3 | -23.4 to 32.1 | -5.9 to 25.9 |

With the present design the row offset_supply (within 25 fs/mV) holds at tt and ff, and misses at ss in samples 4 (-50.2 fs/mV) and 7 (-40.5 fs/mV).

## Cause

The shift is largest where the up source has least headroom. At ss and vctrl 1.3 V it has 0.31 V across it against a saturation voltage of 0.17 V. Its gate-drain capacitance (52 fF, 41 fF with 20 mV more rail) and its output conductance then follow vdd18, and pu, with about 350 fF behind 1.4 kohm of switch, does not settle within the pulse. With the phase detector on a fixed supply in a scratch copy of ss sample 4, the pump alone still gave -69 fs/mV, and the extra charge came through xwu during the up pulse (0.088 fC for 20 mV, against 0.007 fC in sample 6).

What the up path turns into a shift is mostly the step of pu between the dump and vctrl states, which is the dump buffer's offset. At ss the shift follows it (buffer first stage at 10 uA):

| ss sample (tper/8000) | Buffer offset, mV | null_offset_ps | offset_sens_fs_mv |
|---|---|---|---|
| 4 | -9.9 | 40.4 | -68.8 |
| 1 | -9.1 | 19.1 | -32.9 |
| 7 | -4.6 | 21.6 | -48.8 |
| 6 | 7.6 | 2.5 | 13.7 |
| 8 | 4.2 | -26.4 | 16.4 |

The buffer offset was 3.1 mV sigma per native device (8/0.9 um) plus the fold and mirror devices. Attempt 7 halved it by running the first stage at four times the current. Switching mismatch off by group over the ten samples at ss (steps tper/2000, within about 5 fs/mV of tper/8000 at ss) left:

| Mismatch off in | offset_sens_fs_mv, ss |
|---|---|
| nothing | -63.6 to 14.8 |
| nmos steering switches | -51.0 to 15.7 |
| dump buffer pair | -42.0 to 13.2 |
| buffer pair, fold and mirror, all steering switches | -30.8 to 3.9 |
| phase detector | -56.9 to 24.0 |

So no single group carries the shift, and even a perfectly matched buffer and switch set leaves sample 7 at -31 fs/mV at ss.

## Open

At ss the shift still misses in two samples. Sizing of the switches, a sink cascode and more headroom for the up source did not reach the row (attempts 4 to 6), and even a perfectly matched buffer and switch set left sample 7 at -31 fs/mV at ss. What is left is the up source's headroom at ss and the phase detector's own mismatch. The worst shift, -50.2 fs/mV at ss, carries 20 mV × 50.2 fs/mV × 2 × 1.2 = 2.4 ps peak to peak through the loop, against a share of 1.2 ps.
