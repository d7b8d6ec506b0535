# offset_supply, attempt 2: steps of the supply-step transients

The supply shift is a difference of two charges of well under 0.1 fC, so it is sensitive to the integration error of each transient. We reran the two supply-step transients of the pump bench in scratch copies of single runs with steps of at most tper/2000, tper/4000, tper/8000 and tper/16000.

| Run (pump bench deck, schematic, vctrl 1.3 V) | tper/2000 | tper/4000 | tper/8000 | tper/16000 |
|---|---|---|---|---|
| ff sample 1 | 23.9 | -0.5 | -4.3 | -3.9 |
| ff sample 7 | -52.7 | -18.0 | -16.0 | -16.2 |
| ff sample 10 | | -0.2 | 0.1 | |
| ss sample 4 | -63.6 | | -68.8 | |
| ss sample 6 | 14.8 | | 13.7 | |

At ff the edges are fast and tper/2000 (4 ps) left errors of up to 35 fs/mV. From tper/8000 on the figure moves by less than 0.5 fs/mV, so the bench now uses tper/8000 for these two transients. The null search itself is unchanged.

| offset_sens_fs_mv, 10 samples (pump bench, schematic, vctrl 1.3 V) | tt | ss | ff |
|---|---|---|---|
| tper/2000 | | -63.6 to 14.8 | -49.5 to 25.7 |
| tper/8000 | -32.5 to 9.7 | -68.8 to 16.4 | -17.8 to 6.7 |

We kept it. The ff corner now meets the row. A run at vctrl 1.3 V takes about 25 s of CPU instead of 10 s (256 s for the ten samples at ss, 244 s at ff and 262 s at tt, user time of signoff sim with -j 2).
