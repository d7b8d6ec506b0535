# Loop: retimer flops and operating point at the start of a transistor run

With the extracted core in the loop, the open run of the loop benches failed in two ways.

- At ff and 128 MHz the oscillator never started, and no feedback edge came within the run. The
  deck's operating point had failed (gmin and source stepping both stopped on a singular matrix
  at a varactor's inner node), and the transient's own start left vreg at 0.9 V and the varactor
  taps far from their values.
- In the regulator-bypassed run at tt a feedback edge came at 0.87 ns, inside the divider reset,
  and set the phase detector's dn side before any reference edge. Starting only the outputs of
  the retimer's first two flops high did not prevent it.

## Cause

The extracted core's varactors are harder on the operating point than the schematic's, and the
loop deck had no shunt on its nodes, where the model bench's decks have one. The three retimer
flops have no reset. An initial condition on a flop's output alone leaves its master latch free,
and the master's arbitrary state reaches the output on the first clock edge.

## Fix

The transistor deck of the loop benches starts every node it shares with the calibration deck
from that deck's operating point with `.nodeset`, and holds vctrl through a switch for its first
nanosecond (`loop-node-shunt.md`). A 1 Tohm shunt on every node did the same job at first, but it
loaded the varactors' inner nodes and moved the oscillator about 9 MHz from its calibration.
It starts each retimer flop whole (master, slave and output) in the state that the divider's
reset clocks into it: the two flops on vdd18 high and the one on vreg low. The first feedback
edge then comes after the reset. The open run still stops on a feedback edge inside the reset.
In the product the logic holds rst_b low for many reference cycles with the oscillator running,
which flushes the flops the same way.
