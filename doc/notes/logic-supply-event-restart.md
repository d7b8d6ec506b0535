# Logic: no recovery from a collapse of vreg while locked

With vreg collapsed in LOCKED the oscillator stops and the feedback count stands still. The count rule cleared locked and started a new band search, as it should for a loop that slips. Every count of that search was zero, so the search chose a count 256 off the target and went to FAIL. The PLL stayed there until enable was cleared and set, even after the supply had come back. A search cannot mend a supply event, because it keeps the regulator, the bias and the trim as they were.

The case oscillator_stop_5us of the logic bench shows it on the model: on the RTL of commit d15059d the oscillator stopped for 5 µs after lock ends in FAIL with cal_fail set.

Fix (commit 1462d0e):

- From a loss of lock until LOCKED is reached again, 8 logic cycles with no feedback edge (about 16 edges missed) take the sequencer to START with band 8 and trim 31. START and FAIL are left alone.
- In a START reached this way the 192 cycles count from the first feedback edge back, so TRIM0 never sees a stopped oscillator, whatever the length of the outage.
- A cold start is not changed, so an oscillator that never starts still ends in FAIL.

On the model both oscillator_stop_5us and oscillator_stop_30us now reach START 0.21 µs after the stop and lock again 26.0 µs after the oscillator comes back, with no bus write (`signoff sim signoff/pll.toml logic --out build/runs/logic`).
