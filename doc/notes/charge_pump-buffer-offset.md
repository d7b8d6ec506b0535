# Charge pump dump buffer offset

A first buffer of native pairs into a low-threshold pmos mirror had a systematic offset of 6 to 13 mV and up to 17 mV with mismatch, because the output stage could not match the load density and the low-threshold pmos matches poorly. Each offset mV moves charge C·V between dump and vctrl on every pulse, about 1 ps a mV here.

We replaced it with a folded cascode on native pairs, with regular pmos sources, pmos cascodes and an nmos mirror. The systematic offset is below 0.2 mV and the native pair sets the random part.

The buffer offset also sets the step of pu between the dump and vctrl states, and at ss and vctrl 1.3 V that step makes the null offset follow vdd18. The first stage therefore runs at 40 uA of tail current with 32/0.9 um pairs (1.5 mV sigma each), and the fold, cascode and mirror devices are scaled with it. In the pump bench at ss (vctrl 1.3 V, schematic) the offset of sample 4, the largest of the ten, fell from -9.9 to -4.6 mV.
