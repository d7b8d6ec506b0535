# design_space_overlap, attempt 2: varactor gate biases of the bench's operating point

As attempt 1, with the varactor gates at the vco run's operating point (bias_high 1.468, bias_low 0.738 and bias_bank 1.152 V) in place of the design values (1.48, 0.74 and 1.16 V).

| Figure (tt, extracted core) | Attempt 1 | Attempt 2 | vco bench |
|---|---|---|---|
| overlap_pct | 94.2 (-6.45%) | -4.3% | 100.7 |
| kvco_ratio | 1.130 (-4.50%) | -6.2% | 1.184 |

Runs as in attempt 1. The overlap comes within 5% and the gain ratio leaves it, so the method would trade one miss for another and would also need the bench's own operating point. The design values were kept.
