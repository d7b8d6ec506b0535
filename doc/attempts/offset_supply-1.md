# offset_supply, attempt 1: measurement and cause

The pump bench takes the charge at the null again with vdd18 20 mV higher at vctrl 1.3 V and prints offset_sens_fs_mv. In this first pass both transients ran with steps of at most tper/2000.

| Run (pump bench, schematic, vctrl 1.3 V, steps tper/2000) | null_offset_ps | offset_sens_fs_mv |
|---|---|---|
| ss, samples 1 to 10 | -26.4 to 40.4 | -63.6 to 14.8 |
| ss, no mismatch (scratch) | 5.1 | -6.5 |
| tt, samples 1 and 2 | 16.9, 5.6 | -1.7, 4.2 |
| ff, samples 1 and 2 | 17.2, 8.1 | 25.7, 13.6 |

Switching mismatch off by device group in scratch copies of ss sample 4 gave:

| Mismatch off in | null_offset_ps | offset_sens_fs_mv |
|---|---|---|
| nothing | 40.4 | -64 |
| dump buffer | 26.3 | -32 |
| steering switches | 20.8 | -62 |
| dump buffer and switches | 6.8 | -17 |
| phase detector | 39.3 | -57 |

Steering switches twice as wide gave the up source 50 mV more headroom and moved sample 4 only from -64 to -59 fs/mV.

We concluded that the shift comes from mismatch in the dump buffer and the steering switches rather than from the up source alone, and proposed larger-area switches and a larger buffer pair. No circuit was changed. Attempt 2 later showed that the tt and ff figures of this table were step noise.
