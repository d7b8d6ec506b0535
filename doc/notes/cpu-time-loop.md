# CPU time of the loop and bypass benches

One run of `python3 -m model.loop loop` at one corner is the calibration of the oscillator
(14 short decks of 12 ns each), a 44 ns open run, and the closed run of 120 reference cycles
(about 1 us) with every block on transistors, at steps of at most 5 ps (50 an oscillator cycle).
The figure is the CPU time of the ngspice runs, which the script prints as `cpu_s`.

| Run | CPU |
|---|---|
| tt, 125 MHz, alone on the machine (loop script run outside signoff) | 1345 s |
| tt, 125 MHz, in the CI sign-off run | 1602 s |
| tt, 122 / 128 MHz, in the CI sign-off run | 1622 s / 1569 s |
| ss, 122 / 128 MHz, in the CI sign-off run | 1531 s / 1468 s |
| ff, 122 / 128 MHz, in the CI sign-off run | 1661 s / 1623 s |
| bypass, tt, 125 MHz, in the CI sign-off run | 1642 s |

In CI the eight runs share the 8 cores with the other benches, which costs about 20% against a
run alone. The whole `signoff run` took 36 minutes of wall time.

Most of it is the closed run, and the calibration takes about 3 minutes. A run stays under 30
minutes, so every lock row comes from the whole transistor loop, and the two-run method of the
specification is not used. 