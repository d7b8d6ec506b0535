# CPU time of the loop and bypass benches

One run of `python3 -m model.loop loop` at one corner is the calibration of the oscillator
(14 short decks of 12 ns each), a 44 ns open run, and the closed run of 120 reference cycles
(about 1 us) with every block on transistors, at steps of at most 5 ps (50 an oscillator cycle).
The figure is the CPU time of the ngspice runs, which the script prints as `cpu_s`.

| Run | CPU |
|---|---|
| tt, 125 MHz, alone on the machine (loop script run outside signoff) | 1345 s |
| tt, 125 MHz, in `signoff run` beside seven other loop runs | 1582 s |
| tt, 122 MHz, in `signoff run` | 1600 s |
| ss, 122 MHz, in `signoff run` | 1524 s |

The closed run takes about 85% of it. A run stays under 30 minutes, so every lock row comes from
the whole transistor loop, and the two-run method of the specification is not used. `signoff run`
holds seven loop runs and one bypass run; on 8 cores they run side by side.
