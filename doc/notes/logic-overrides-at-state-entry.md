# Logic: override write inside a count window

The band and trim outputs followed the override register and the manual bits of the control register in every cycle. With manual trim set, a write of a new trim during SEARCH or RECOUNT changed the oscillator's frequency in the middle of a count window, and that window's count mixed two trims. The same held for a write of the manual band bit.

The case override_mid_search writes trim 30 over trim 14 1 µs into SEARCH. On the RTL of commit d15059d both trims were driven in SEARCH and the four counts were 252, 262, 256 and 253, against 255, 268, 262 and 258 for the same search with no write.

Fix (commit 1462d0e): the sequencer takes the two manual bits and the override register in the first cycle of each state and holds them until the state is left. A write now lands at the next change of state. The case then gives the counts of the search with no write, drives trim 14 alone in SEARCH and trim 30 from TRIM on, and locks on band 6.

A write in LOCKED therefore waits for the next loss of lock or for a clear and set of enable, which doc/logic.md states.
