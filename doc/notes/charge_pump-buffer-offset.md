# Charge pump dump buffer offset

A first buffer of native pairs into a low-threshold pmos mirror had a systematic offset of 6 to 13 mV and up to 17 mV with mismatch, because the output stage could not match the load density and the low-threshold pmos matches poorly. Each offset mV moves charge C·V between dump and vctrl on every pulse, about 1 ps a mV here.

We replaced it with a folded cascode on native pairs, with regular pmos sources, pmos cascodes and an nmos mirror. The systematic offset is below 0.2 mV and the native pair sets the random part.
