# Logic: amp_low not watched in LOCKED

The sequencer read amp_low only in TRIM0 and TRIM. A tank amplitude that fell below the comparator's trip after lock, from a supply droop or a change of temperature, went unseen by the host, although the loop could go on running with little margin to a stop.

Fix (commit 1462d0e): amp_low high in LOCKED sets bit 10 of the status register. It changes neither the state, nor locked, nor band and trim, because a new trim would move the band and break a lock that the loop still holds. The bit holds until a 1 is written to it or enable is cleared, so a short event is not lost between two reads of the host.

The case amp_low_while_locked forces amp_low high for 2 µs in LOCKED. The state, locked, band and trim stay as they were, the bit is clear at lock and set during and after the event, a write of 1 clears it, and clearing enable clears it. On the RTL of commit d15059d the status register had no such bit and the case failed.
