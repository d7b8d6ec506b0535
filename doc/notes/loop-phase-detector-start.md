# Loop: phase detector started a cycle behind

The first whole transistor loop at tt (120 reference cycles from a 700 ps step) slipped a whole
reference period before it settled, and had not settled when the run ended. The error grew from
700 ps to 3.9 ns, wrapped, and came back through zero only after about 80 cycles, with vctrl
swinging from 0.2 to 1.67 V.

## Cause

A tristate detector has two consistent states for a fixed offset: up for 700 ps each cycle, or dn
for the other 7.3 ns. Which one it keeps depends on the last edges it saw. The loop deck ran the
reference and the dividers freely before the pump was released, and a feedback edge from the
divider start-up arrived with no reference edge after it, so the detector sat in the dn state.
At release the pump drove vctrl the wrong way for a whole period of phase.

The pump bench could not show this, because it holds vctrl and times single edge pairs.

## Fix

The loop script now finds the first feedback edge after the divider reset in a short open run,
releases the pump 1 ns after that edge, and places the reference so that its next edge leads the
second feedback edge by the wanted step. The reference edges during the reset leave up high, the
first feedback edge clears it, and the next edge pair starts in the up state. The calibration
logic must release the pump the same way (after a feedback edge, with the detector cleared).
