# LDO regulation at zero load

At ss and 125 C with no external load, vreg rose 25 mV above its set value. The only load is then the 12 uA of the divider, and the gate driver could not turn the pass down that far because the short driver PMOS still leaked 13 nA with v1 at its upper limit, which the 8:1 and 83:1 mirrors turn into 10 uA in the pass.

A small current into the pass gate (xmd_bleed, from nb1) now lets the pass turn off below 15 uA. It costs nothing at normal load. An lvt driver had the same problem at a much larger scale, and a regular-Vt driver with 0.18 um length could not supply enough current at ff and -40 C, which raised the dropout to 0.18 V.
