# offset_supply, attempt 3: dump buffer pair four times larger

The buffer offset sets the step of pu between the dump and vctrl states, and the shift follows it (ss, tper/8000: sample 4 at -9.9 mV gives -68.8 fs/mV, sample 6 at +7.6 mV gives +13.7 fs/mV). We widened the native pair from 8 to 32 um at 0.9 um, the longest length the kit bins for nfet_03v3_nvt.

| Run (pump bench, schematic, ss, vctrl 1.3 V, steps tper/2000) | Buffer offset | null_offset_ps | offset_sens_fs_mv |
|---|---|---|---|
| Sample 4, 8/0.9 um pair | -9.9 mV | 40.4 | -63.6 |
| Sample 4, 32/0.9 um pair | -5.6 mV | 33.9 | -48.6 |
| Samples 1 to 10, 32/0.9 um pair | | 5 of 10 at -900 to -740 | |

We dropped it. In half of the samples the buffer settled in a second state with dump at 1.6 V (see doc/notes/charge_pump-buffer-latch.md). The pair can only grow together with its tail current.
