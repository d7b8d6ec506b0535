# Peak detector: rectifier mismatch

The first rectifier and replica devices were nfet_01v8 at W 1 um and L 0.15 um, chosen to keep the load on the tank near 3 fF. With the kit's mismatch switched on, ten samples of the detector alone at tt (schematic, 0.40 V of tank amplitude) put vpeak less vthresh between -23 and +39 mV. That is about 40 mV of trip amplitude in the worst sample.

The cause is the kit's model, which multiplies the area-law threshold mismatch of a small device by a geometry factor. At W 1 um and L 0.15 um the factor is 2.4, so the threshold spread is about 20 mV a device rather than the 9 mV that the area law alone gives.

We moved the rectifier pair and the replica to W 2 um and L 0.5 um (about 4.3 mV a device) and doubled the coupling capacitors to 40 fF to keep the attenuation. The load on each tank node rose to 6.8 fF in parallel with 150 kOhm (small-signal, tt). Ten samples of the amp_detect bench at tt (schematic) now give trip_mv from 376.8 to 407.1 mV, and the comparator alone stays within 6 mV.

A larger rectifier would narrow the spread further at the cost of tank load. Doubling the area again would take the load to about 13 fF a side.
