# VCO core: operating point overflow

The first operating point of any deck with the core stopped with "out of range for cosh" in a bank varactor, then recovered through gmin stepping. signoff counts the error line as a failed run. From the all-zero start, the tail diode and the string diode carry no current, so tail_gate has no DC path, and the first Newton step drives iref_tail, the string and the varactor gates to hundreds of volts. The kit varactor's log(cosh()) term then overflows.

A 500 k res_high_po from tail_gate to vss gives the node a path before the diodes conduct. The operating point then converges directly at tt, ss and ff. The bleed takes 1.3 uA of the 20 uA reference, and the DAC units were widened by the same 7% to keep the tail current. A .nodeset on iref_tail or option noopiter in the deck also avoid the error, but every deck with the core would need them.
