# Beta-multiplier start-up

In the first start-up circuit the sense device (W 2 um, L 1 um) could not pull the kick node below the pull-up's current once the multiplier ran, so the kick device stayed on and the output gave 41 uA instead of 20 uA. The sense device is now W 16 um and the pull-up W 0.42 um, L 15 um, so the kick node falls to 20 mV in operation.

A pull-up of L 20 um has no valid ss model bin in the kit (Pclm turns negative at 125 C) and stops the simulation, which is why L is 15 um. The output reaches half its current 0.11 to 0.18 us after en at tt, ss and ff. At ss (1.71 V, 125 C) it falls from 21.6 to 20.4 uA as iref_tail rises from 1.0 to 1.55 V, and the core holds iref_tail near 1.48 V.
