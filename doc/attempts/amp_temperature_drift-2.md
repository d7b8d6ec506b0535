# amp_temperature_drift, attempt 2: poly and diffusion in series

Attempt 1 (nearly all diffusion) left the amplitude falling 2.97 % at tt and 3.92 % at ss over -40 to 125 C. The rise of the tail current has to be about 4 % larger than there.

## Change

- beta_bias: xdegen is high_po 1/10 um (3.6 k at 27 C) in series with xdegen_diff, res_generic_nd 1/45 um (5.3 k). The whole resistor rises 19 % from -40 to 125 C (9 % for the old poly).

The scratch DC run (beta_bias, vco_bias, DAC replica) gives a current rise over the range of 1.416, 1.413 and 1.411 at tt, ss and ff. At 125 C the DAC replica carries 1.884, 1.767 and 2.031 mA, against 1.833, 1.648 and 2.095 mA before.

## Runs

`signoff sim signoff/pll.toml temperature` at tt, ss and ff (runs temp_tt_a2, temp_ss_a2, temp_ff_a2, 92.4, 95.2 and 95.3 s of user CPU, schematic blocks with the extracted core).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| amp -40 / 27 / 125 C (mV) | 903.8 / 939.0 / 970.8 | 948.6 / 953.0 / 950.4 | 898.8 / 935.6 / 962.0 | 945.1 / 947.2 / 938.5 | 913.5 / 951.4 / 990.2 | 956.3 / 964.8 / 967.3 |
| amp_temp_drift_pct (at most 3) | 7.41 | 0.46 | 7.03 | 0.92 | 8.39 | 1.16 |
| trim code | 9 | 8 | 11 | 9 | 7 | 7 |
| amp_top_margin_temp_mv (at least 0) | 206.4 | 259.6 | 177.8 | 244.8 | 258.7 | 290.4 |
| startup_margin_temp (at least 3) | 3.384 | 3.413 | 3.071 | 3.143 | 3.724 | 3.692 |
| f_temp_drift_mhz | -49.2 | -42.3 | -37.1 | -33.6 | -62.7 | -50.8 |

The other benches that hold beta_bias and vco_bias were run after the change. They are listed in `doc/notes/vco_bias-temperature.md`.

## Outcome

Kept. The row is met at tt, ss and ff with at least 1.8 points to spare.
