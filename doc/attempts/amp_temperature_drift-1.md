# amp_temperature_drift, attempt 1: beta multiplier resistor mostly n+ diffusion

The trimmed amplitude rose 7.41, 7.03 and 8.39 % from -40 to 125 C at tt, ss and ff (runs temp_tt_before, temp_ss_before, temp_ff_before, temperature bench, schematic blocks with the extracted core). The tail current from the beta multiplier rose 57 % over the range, where the tank's falling Q needs less (`doc/notes/vco_bias-temperature.md`).

## Change

- beta_bias: xdegen (high_po 1/28.4 um, 9.6 k at 27 C) became high_po 1/3 um (1.35 k) in series with res_generic_nd 1/62 um (7.3 k), tc1 1.42e-3 against 0.5e-3 for the poly.

A scratch DC run of beta_bias and vco_bias with a replica of the ten fixed DAC units gave a rise of the tail current from -40 to 125 C of 1.358 at tt and 1.352 at ss, against 1.566 before.

## Runs

`signoff sim signoff/pll.toml temperature --corner tt` and `--corner ss` (runs temp_tt_a1 and temp_ss_a1, 92.0 and 91.7 s of user CPU, schematic blocks with the extracted core).

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| amp -40 / 27 / 125 C (mV) | 903.8 / 939.0 / 970.8 | 945.0 / 935.5 / 917.8 | 898.8 / 935.6 / 962.0 | 956.0 / 943.5 / 920.0 |
| amp_temp_drift_pct (at most 3) | 7.41 | 2.97 | 7.03 | 3.92 |
| trim code | 9 | 7 | 11 | 8 |
| amp_top_margin_temp_mv (at least 0) | 206.4 | 283.6 | 177.8 | 276.0 |
| startup_margin_temp (at least 3) | 3.384 | 3.425 | 3.071 | 3.173 |

## Outcome

Overcompensated: the amplitude now falls with temperature, and the row misses at ss. From the two points per corner, the amplitude moves about 0.74 % per % of tail current at fixed temperature, so the current's rise should be about 4 % larger. ff was not run. Attempt 2 moves part of the diffusion back to poly.
