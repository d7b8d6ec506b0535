# Loop bring-up

The loop deck was made by `model/loop.py`, which then took `--behavioural BLOCK,...` to swap blocks
for their stand-ins. We closed the loop on stand-ins first and then swapped the blocks in groups as
their benches passed. The option and the stand-ins went once every block was on transistors,
because their ports no longer followed the circuits; `benches/behavioural.spice` now holds only the
oscillator and dividers of the settling run. Every run below is at tt, 125 MHz, from a
700 ps step (fb late), 120 to 200 reference cycles, on schematics.

| Run | On transistors | Result |
|---|---|---|
| 1 | none | locked, 3.8 ps over the last 20 cycles, 60 s of CPU |
| 2 | pfd, charge_pump, loop_filter (first versions) | vctrl ran the wrong way first and the loop slipped a cycle, 73 ps at the end |
| 3 | every block (first versions) | slipped a whole reference period, not settled after 120 cycles, 1486 s of CPU |
| 4 | pfd, charge_pump, loop_filter, pump released after a feedback edge | vctrl still fell after release |
| 5 | pfd, charge_pump, loop_filter, pump sources on during preset | locked, 55 ps, 251 s of CPU |

Runs 2 to 4 showed two faults, each with its own note: the detector could start a cycle behind
(`loop-phase-detector-start.md`) and the pump sources took 0.5 us to turn on at the release of
preset (`charge_pump-enable-turn-on.md`). The pump bench holds vctrl and never toggles en or
preset, so it could show neither.

The stand-in dividers and oscillator are ideal, so run 5's 55 ps is mostly the difference between
the stand-in's 40 ps feedback edge and the crystal buffer's edge at the detector inputs.
