# Logic bench: lock reported with the pump disabled

The pump_disabled case forces the model's pump off and must never see locked. It failed: lock was reported 28.2 µs after enable at 125 MHz, cleared about 14 µs later when the stored difference had moved by 2, and reported again after the next search. cal_fail never came, because each loss of lock started a new search and a new set of SETTLE windows.

With the pump off, vctrl stays at the preset 0.9 V and the oscillator runs at the chosen band's 0.9 V frequency. At the design values that is 4.0049 GHz against 4.000 GHz, 0.12% fast, and the bands sit about 0.1% from the target at 122 and 128 MHz too. The difference of the reference and feedback counts then moves by 0.63 a window of 512 reference cycles, which the lock criterion (at most 1 a window) accepts. The search picks the band nearest the target at 0.9 V, so a dead pump usually leaves the oscillator inside this blind zone.

No count-only criterion closes it within the cold-start limit. A criterion over n windows rejects an error only above about 2/(512·n), and four windows at 122 MHz would take the cold start from 29 µs to about 42 µs against 40 µs.

Fix: the analog cell lock_window sets a latch once up and dn differ by more than about 1 ns, and SETTLE declares lock only after a window in which the latch stayed clear. At 0.12% the phase sweeps by about 5 ns a window, while in lock it stays under 100 ps. In the logic bench on the model, pump_disabled now passes with no lock report and ends in cal_fail 2048 cycles after release, and every other case still passes.
