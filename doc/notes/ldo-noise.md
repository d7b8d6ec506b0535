# LDO output noise near 100 kHz

The ldo bench gives 43 to 64 nV/rtHz at 1 MHz at the three corners, inside the 100 nV target, but 138 to 151 nV/rtHz at 100 kHz, which misses it.

The bandgap is the main source. Its output noise is about 2 uV/rtHz from 10 kHz to 1 MHz (bandgap alone, tt, schematic), dominated by the thermal and flicker noise of the amplifier's NMOS loads at 1.2 uA, multiplied by the core's large noise gain. A single RC of 7 M and 2 pF let 250 nV/rtHz through at 100 kHz. We split the filter into two sections of 8.5 M and 1 pF, which keeps the 2 pF that the bandgap must charge at start and gives about 30 dB at 100 kHz. The remaining 140 nV comes about equally from the integrator loads, the fast input pair, the n3 mirror and the last filter resistor.

Larger amplifier currents in the bandgap would lower it, but the bandgap is at 20 to 24 uA of its 30 uA budget. Wider NMOS loads and degenerated mirrors lowered the bandgap noise only by 20%.
