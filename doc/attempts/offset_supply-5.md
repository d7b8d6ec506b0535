# offset_supply, attempt 5: cascode under the nmos switches

A cascode between the sink array and pd would hide the 64 fF of sink drain from pd, so the mismatch of the nmos switches would move less charge. Two biases were tried (pump bench, schematic, ss, vctrl 1.3 V, steps tper/2000).

- A 16/0.5 um cascode with its gate on vpre (0.9 V) put the sink drain at 0.3 V, against 0.64 V on its diode master. The down current fell from 67 to 75 uA to 61 to 67 uA, the null offsets moved to -50 to -1 ps, and the shift ranged from -33 to +45 fs/mV over the ten samples.
- A replica stack that puts the sink drain at vbn keeps the current, but pd is only 0.79 V at ss (vdd18 less the gate-source voltage of the switch), so the cascode had 0.158 V across it against a saturation voltage of 0.174 V. Sample 4 gave 28.8 ps and -155 fs/mV.

We dropped both. At the top of the range the sink, a cascode and the switch do not fit under 1.71 V at ss, and a cascode that leaves the master's drain voltage moves the down current.
