| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest phase error over the last 20 reference cycles | at most 100 | 82.7 | ps | ss fref=122000000.0 | 4.3 | 82.7 | met |
| Phase error at the start of the settling run | at least 500 | 674 | ps | ss fref=122000000.0 | 674 | 693 | met |
| Least lead of up over dn that sets the phase-window latch | at least 500, at most 2500 | 688 | ps | ff | 688 | 1516 | met on the schematic |
| Shift of the null offset per mV of vdd18 | at least -25, at most 25 | -52.2 | fs/mV | ss vctrl=1.3 sample 4 | -52.2 | 10.3 | missed on the schematic |
| Worst setup slack | at least 0 |  | ns |  |  |  | not measured |
| Power from the 1.8 V rail in lock | at most 36 | 12.21 | mW | tt | 12.21 | 12.21 | met |
