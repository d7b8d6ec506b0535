# CPU time of the supply bench

One run of benches/supply.sp is six transients of 12 ns (bands 7, 8 and 9, each at the top code
and at its estimated trim) and one of 1.27 us, all at 52 steps a cycle of 4.2 GHz, about 280,000
steps for the long run. The circuit is the oscillator with every load, the bandgap, the regulator
with its 2 nF decap, the bias and the bank drivers. signoff sim, user CPU, schematic, on a machine
shared with other simulations:

| Corner | user CPU |
|---|---|
| tt | 833 s |
| ss | 819 s |
| ff | 834 s |

This is close to three times the 5 CPU-minutes aimed at, partly because two or three other simulations shared the machine. The long run cannot be shortened much, because
the fit needs one whole ripple period after the frequency has settled from the kick (about
0.2 us). The step could only grow by dropping below 52 steps a cycle.

With the extracted core the run took 13.9 minutes in the CI run of the commit that drew the core
(10.7 on the schematic), against the bench's limit of 45 minutes.
