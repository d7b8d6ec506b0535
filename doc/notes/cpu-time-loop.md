# CPU time of the loop and bypass benches

The loop and bypass benches use the two-run method by default, because the whole transistor loop
takes 1345 to 1660 s of CPU a run here and over 60 minutes on a machine 2.5 times slower. One run
of `python3 -m model.loop loop` at one corner and reference is:

| Part | Deck | Simulated | CPU here |
|---|---|---|---|
| calibration | 7 to 10 oscillator decks on circuits/pll.spice, without the detector, pump and CMOS dividers, 8 ns each | 56 to 88 ns | 41 to 66 s |
| open run | every block on transistors, reference held until one edge after the first fb edge | 17 ns | 25 to 48 s |
| ten cycles | every block on transistors, started in lock | 87 to 95 ns | 124 to 171 s |
| vctrl loads | filter AC with the pump and oscillator, pump load AC | | 2 s |
| settling run | detector, pump, bandgap and filter on transistors, oscillator and dividers behavioural, 250 cycles | 2.0 us | 51 to 58 s |
| model decks (loop only) | pump currents and reset, pump charge into the filter | | 19 to 22 s |

Every ngspice run prints a line `run NAME: cpu_s, simulated_us, cpu_s_per_us`, and the bench
prints `cpu_s` for the whole run. The transistor decks cost 1300 to 1950 CPU seconds a simulated
microsecond, the settling run 25 to 28, because its fb edges are XSPICE events and its steps can
reach 200 ps.

| Run (schematic, signoff sim, machine shared with other runs) | cpu_s |
|---|---|
| loop, tt, 125 MHz, load average near 5 | 269.6 |
| loop, tt, 125 MHz, final version, load average near 8 | 293.4 |
| loop, ss, 122 MHz | 288.5 |
| loop, ff, 128 MHz, final version, load average near 8 | 360.1 |
| bypass, tt, 125 MHz | 305.9 |

The same decks cost 15 to 45% more CPU time when every core of the machine is busy: the ten cycles
took 124 s at tt with a load average near 5 and 132 to 171 s near 8.

A run costs 4.5 to 6 CPU minutes here, depending on the load. On a machine 2.5 times slower with
every core busy that is about 15 minutes, so the loop and bypass benches take `minutes = 25`.
Seven loop runs and one bypass run cost about 40 CPU minutes on this machine.

The whole transistor loop stays available as `python3 -m model.loop loop --whole`, or with
LOOP_WHOLE=1 in the environment of `signoff sim`. It runs until 20 cycles after the model holds
the phase error within 50 ps, at most 400 cycles (100 cycles at tt, 125 MHz).
