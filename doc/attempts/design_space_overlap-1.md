# design_space_overlap, attempt 1: wiring, loads and the pair in oscillation

The design-space method gained the fixed capacitance of the extracted core's wiring and the loads' inputs, the coil's loss from its own equations, the bias resistors' loss, and the cross pair's capacitance in oscillation from a large-signal kit run (`doc/notes/model-design-space.md`).

| Figure (tt, extracted core) | Model before | Model after | vco bench |
|---|---|---|---|
| f_low_ghz | 10 to 22% high in range | 3.747 | 3.741 |
| f_high_ghz | | 4.450 | 4.451 |
| overlap_pct | | 94.2 | 100.7 |
| kvco_ratio | | 1.130 | 1.184 |

Runs: `python3 -m model.design_space` with the logs of `signoff sim signoff/pll.toml vco --corner tt` (271 CPU-s) and `... amplitude --corner tt` (108 CPU-s). The range now agrees within 0.2%, and every figure but the overlap within 5%. The overlap is 6.45% low, because the step from band 7 to 8 comes out 2.6% high and band 8's reach above 0.9 V 2.5% low.
