# design_space_overlap, attempt 3: the bench's trim code

As attempt 1, with the tuning table taken at trim code 9, which the vco bench chooses, in place of the method's own choice of 10.

| Figure (tt, extracted core) | Attempt 1 (code 10) | Attempt 3 (code 9) | vco bench |
|---|---|---|---|
| overlap_pct | 94.2 (-6.45%) | 94.8 (-5.9%) | 100.7 |
| kvco at 0.5, 0.9 and 1.3 V | within 4.0% | within 3.3% | 110.9, 93.7, 102.7 MHz/V |

Runs as in attempt 1. The overlap stays outside 5%. The miss is in the band step of the top bank bit and band 8's upper reach, which move by a few percent for 10 mV at the varactor gates, so we expect no further gain from the trim code. The method keeps its own code, and the overlap's agreement stays open in `signoff/pending` with its best figure, -4.3% from attempt 2 at the cost of the gain ratio, and -5.9% without that trade.
