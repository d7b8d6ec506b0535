# Charge pump dump buffer: second state at the top of the range

A dump buffer pair four times wider (nfet_03v3_nvt, 32/0.9 um instead of 8/0.9 um) halved the buffer offset in ss sample 4 (-9.9 to -5.6 mV at vctrl 1.3 V), but in 5 of the 10 samples at ss the pump bench found the buffer in a second state. dump sat at 1.6 V, c1 at 0.12 to 0.15 V and the up current read 130 to 170 uA (scratch pump bench runs, schematic).

## Cause

At the same tail current a wider native pair runs deeper in weak inversion, so its gate-source voltage falls (0.16 to 0.10 V) and taila rises (1.14 to 1.21 V at ss and vctrl 1.3 V). The fold nodes f1 and f2 sit at 1.39 V. Once dump is high enough to lift taila above f2, the drain and source of xia2 swap, the folded stage's feedback changes sign and the buffer holds dump high. The operating point can settle in either state. The same state appeared when only the pmos master and the up sources were shortened to 1.4 um, because the buffer's own pmos copies of vbp (xft1, xft2, xio1) then ran at the wrong current.

## Fix

We kept the pair's current density and scaled the whole first stage with it (tails, pairs, fold sources, cascodes and mirror at four times the current, Miller capacitor at 2 pF). taila then stays at 1.14 V, 0.25 V below f1 and f2 at ss and vctrl 1.3 V, and the buffer offset still halves. The native device has no bin above 0.9 um of length, so any later change to the pair or to the fold bias must be checked for this state at ss and vctrl 1.3 V on every sample, for example by the up current of the pump bench (about 70 uA in the right state).
