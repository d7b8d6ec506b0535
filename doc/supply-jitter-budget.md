# Supply-jitter budget

The specification allows 4 ps peak to peak of deterministic jitter for a ripple of 20 mV amplitude at 1 MHz on the 1.8 V rail, with the regulator in use. We split that limit over the paths by which the rail reaches the output clock, and each path holds its share as an own row or as a printed figure that the model bench adds up with its phase.

## How a path turns into jitter

A ripple of amplitude A at fm reaches the output in two ways.

- As a frequency deviation of the oscillator. A sensitivity S (Hz per volt of ripple) gives a peak-to-peak time deviation of 2·S·A·|E| / (2π·fm·f0), where E is the loop's error transfer at fm and f0 is 4 GHz. We take |E| as 1 for the budget, so 1 MHz/V costs 1.59 ps.
- As a delay of the feedback edge or a shift of the pump's offset. A movement δt per volt of ripple gives 2·δt·A·|H| peak to peak, where H is the closed-loop transfer, with |H| taken as 1.2 near the loop's peaking.

## Shares

| Path | Figure | Share | Limit it sets |
|---|---|---|---|
| Oscillator, every path at once (regulator and pushing, bias references, bank rail, output buffer) | supply.push_ripple_mhz_v | 1.0 ps | 0.6 MHz/V |
| Feedback edge from vdd18 | divider.fb_sens_vdd18_fs_mv | 1.0 ps | 20 fs/mV |
| Feedback edge from vreg, through the regulator's rejection | divider.fb_sens_vreg_fs_mv and ldo.psrr_1mhz_db | 0.5 ps | 1300 fs/mV with at least 42 dB at 1 MHz |
| Pump offset from vdd18, with mismatch | pump.offset_sens_fs_mv | 1.2 ps | 25 fs/mV |
| Sum of magnitudes | | 3.7 ps | |

The sum of magnitudes leaves 0.3 ps of the 4 ps limit. The model bench adds the same paths as phasors through E and H at each corner, which gives the figure that the supply_jitter row judges, so a path may exceed its share here while the sum still holds.

Every CMOS stage of the retimer on vreg slows by 0.14 to 0.19% per mV, and about 850 ps of the feedback path runs on vreg, so the retimer alone cannot reach a few hundred fs/mV (doc/attempts/fb_vreg_sensitivity-1.md to -5.md). The regulator's rejection at 1 MHz carries this share instead: 2 x 20 mV x 10^(-42/20) x 1.3 ps/mV x 1.2 is 0.50 ps.

Note that the regulator's share of the oscillator path is its rejection times the push from vreg, which at 42 dB and 13.4 MHz/V is 0.11 MHz/V. The bias references, the bank rail and the buffer together then have about 0.5 MHz/V.

The model bench's sum at 1 MHz is 0.50, 0.48 and 0.28 ps at tt, ss and ff (model estimates, extracted core, runs build/runs/model_*_c), measured on decks without a node shunt. With the shunt the bench had read 0.65 ps at tt, because the lossy tank changed the phase of the bias path against the buffer path (doc/notes/model-bench-node-shunt.md).
