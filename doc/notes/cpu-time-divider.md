# CPU time of the divider bench

One run of benches/divider.sp is a single transient of 110 ns with steps of at most 5 ps (50 a VCO cycle). It covers power-up, the reset, the vdd18 step at 76 ns and the vreg step at 92 ns, about 280 transistors in all.

| Run | CPU, user time of signoff sim |
|---|---|
| tt | 52 s |
| ss | 53 s |
| ff | 57 s |

The supply steps are 20 mV, so a movement of 20 fs/mV is 0.4 ps. The edges are timed with trig and targ measures, because a single when measure is returned with 7 digits, which is 10 fs at 100 ns.
