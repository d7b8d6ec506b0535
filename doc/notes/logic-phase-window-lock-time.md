# Logic: phase window at fixed windows cost a whole window

The first version of the phase qualifier kept the SETTLE windows at a fixed 512 reference cycles and rejected a window in which phase_wide was seen. Every case still passed on the model, but the lock times rose from 25.3 to 30.8 µs to 25.3 to 35.0 µs (trim_shift_two_steps the longest), leaving 5 µs of the 40 µs cold-start limit.

The loop releases preset with a phase error of up to half a reference period and needs about 1 µs to pull it under 1 ns. The first window therefore almost always sees a wide phase, and lock came only at the end of the second window, 8.2 µs after release instead of 4.1 µs.

Fix: a wide phase in SETTLE opens the next window at once, with its own lock_clear. The failure limit is now 2048 cycles after release (8 whole windows), because the windows that a wide phase cuts short would otherwise use up the 8 windows within the pull-in. Lock times on the model are 25.3 to 30.9 µs (logic bench, one run of all 37 cases), and a dead pump still ends in cal_fail.
