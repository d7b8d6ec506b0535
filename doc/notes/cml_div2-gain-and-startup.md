# CML divide-by-two: latch gain and start-up

The first latches had regular-threshold track and hold pairs (W 3 um) and 740 ohm loads. At tt the hold pair gave gm 1.15 mS at 185 uA, a loop gain gm·R of 0.85, and the divider followed the input at 4 GHz instead of dividing. A version without a tail device, where the AC-coupled clock pair sinks the current directly, needed 1.4 mA to divide and its current moved with the tank amplitude.

We moved the track, hold and clock pairs to nfet_01v8_lvt, put a 1:5 mirrored tail under each latch and raised the loads to 2.1 k. The hold pair then has a loop gain near 2 at 0.21 mA a latch. With the cell loaded by a cml_to_cmos on each output pair and a 0.15 V sine behind 200 ohm, it divides at 3.5 and 4.6 GHz at tt, ss and ff. With 1.66 k loads and 0.28 mA it missed 3.5 GHz at tt and ss at that amplitude.

A noiseless simulation keeps a perfectly symmetric divider at its metastable point, with both outputs equal, and then it never divides. The i_p wire is 0.5 fF longer than i_n, which is enough to start division from power-up at 0.45 V of input. At 0.15 V from a symmetric start the cell does not leave that point in simulation. The 0.15 V checks above therefore start from an initial condition on i_p and i_n.
