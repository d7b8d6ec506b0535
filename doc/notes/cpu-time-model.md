# CPU time of the model bench

One run of `python3 -m model.bench` at one corner makes every block measurement of the model
bench, fits the model and runs three cold starts of the logic. The figures below are the CPU
seconds that the bench prints by part (ngspice as a child process, Icarus with cocotb for the
cold starts), from `signoff sim signoff/pll.toml model` at each corner on the schematics, with
up to six other jobs sharing the machine.

| Part | Runs | tt | ss | ff |
|---|---|---|---|---|
| filter | one AC run, filter alone and loaded | 1.6 s | 1.1 s | 1.6 s |
| pump | 11 transients of 14 ns | 8.2 s | 8.0 s | 9.4 s |
| divider | supply steps (66 ns) and phase steps (61 ns) | 68.7 s | 64.4 s | 70.1 s |
| oscillator | 25 runs of 8 ns: trim sweep, 16 bands, tuning | 128.7 s | 105.6 s | 132.8 s |
| spur | null offset and 6 reference cycles at 3 references | 18.7 s | 22.0 s | 17.7 s |
| supply | AC transfers, 15 oscillator runs of 8 ns, pump offset | 71.7 s | 83.9 s | 64.0 s |
| noise | impulse sensitivity (34 ns at 200 steps a cycle) and .noise runs | 54.7 s | 64.5 s | 66.4 s |
| cold start | start-up deck and the logic at 3 references | 15.8 s | 15.6 s | 17.0 s |
| total | | 369 s | 365 s | 379 s |

On a shared machine the bench takes 6.1 to 6.3 CPU-minutes a corner, a little over its budget of
about 6. An earlier run of the same bench at tt on a quieter machine took 326 s. Most of the time
goes to the oscillator runs at 50 steps a cycle, which the loop bench's Oscillator class makes,
and to the two divider transients. The oscillator part grew by about 20 s when the core gained
its gate filter and start switches.

An earlier version found the phase detector's switching threshold by a DC sweep in 2 mV steps,
which took 68 s at ff because the sweep converged slowly at -40 C. A sweep in 10 mV steps from
0.3 V to 0.3 V below the rail, read by interpolation, takes about a second.
