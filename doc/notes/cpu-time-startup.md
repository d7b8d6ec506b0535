# CPU time of the startup bench

One run of benches/startup.sp is an operating point for the settled state and one transient of
6 us at steps of at most 2 ns. The tank's two sides are joined, so nothing oscillates and the
steps stay long. signoff sim, user CPU, schematic:

| Corner | user CPU |
|---|---|
| tt | 7.0 s |
| ss | 5.4 s |
| ff | 6.1 s |
