# Loop: retimer flops started in an arbitrary state

With the extracted core in the loop, the open run of the loop bench at ff and 128 MHz found the
phase detector's dn side high before the first feedback edge, and a start of the two unreset
retimer flops at zero then gave a feedback edge at 1.8 ns at tt, inside the divider reset.

## Cause

The first two flops of fb_retime have no reset. The deck's operating point leaves them wherever
the solver lands, which moved when the core's extracted capacitance changed the oscillator's
start. The divider's reset holds div4 high, so a flop that starts low clocks a high in a few
nanoseconds, and fb rises during the reset with no reference edge after it. The detector then
sits in its dn state when the pump is released.

## Fix

The loop decks start both flops high (`.ic` on q1 and q2), the value that the divider's reset
state clocks into them, so the retimer holds its reset value from time zero and the first
feedback edge comes after the reset at every corner. The open run still stops on a feedback
edge inside the reset. In the product the logic holds rst_b low for many reference cycles with
the oscillator running, which flushes the flops the same way.
